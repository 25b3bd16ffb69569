* phelio_pd: power-down, en low shunts the bias, pulls the pass gate to vin and discharges vout

* MOS junction areas are left to the kit, which computes them when as and ad are zero.
* Figures below are from the schematic, in hand runs of single devices, of phelio_pd alone and of
* the macro in the pd bench's deck, and in pd bench runs.

.subckt phelio_pd vin vss en ibias gate vout

* pin pull-down, 0.6 uA from the en driver while en is high
* An open en pin powers the regulator down. A gated LDO that came up by itself would feed the CDR
* domain before its power controller is ready, and an open pin would float between the rails.
XMK en vin vss vss sg13_lv_nmos w=0.15u l=40u

* glitch filter, 1 MOhm into 0.34 pF
* Pulses of either sign up to 193 ns are ignored at ff, 105 C (1.14 and 1.32 V), and en takes
* 0.7 us to pass at ss, -40 C. The capacitor goes to vss, so the filter starts in power-down.
XRF en slow vss rhigh w=0.5u l=154u b=1
XCF slow vss cap_cmim w=15u l=15u

* Schmitt trigger, schmitt_out high while the filtered en is low
XS1 schmitt_p slow vin vin sg13_lv_pmos w=0.5u l=0.13u
XS2 schmitt_out slow schmitt_p vin sg13_lv_pmos w=0.5u l=0.13u
XS3 schmitt_p schmitt_out vss vin sg13_lv_pmos w=0.5u l=0.13u
XS4 schmitt_n slow vss vss sg13_lv_nmos w=0.3u l=0.13u
XS5 schmitt_out slow schmitt_n vss sg13_lv_nmos w=0.3u l=0.13u
XS6 schmitt_n schmitt_out vin vss sg13_lv_nmos w=0.3u l=0.13u

* buffers, on to the pull-up and off to the two NMOS switches
* At l=0.5u the kit's devices turn on at a lower gate voltage than at minimum length, so while vin
* ramps with en low these settle before the pass device (l=0.13u) can conduct.
XPB1 on schmitt_out vin vin sg13_lv_pmos w=1u l=0.5u
XNB1 on schmitt_out vss vss sg13_lv_nmos w=1u l=0.5u
XPB2 off on vin vin sg13_lv_pmos w=2u l=0.5u
XNB2 off on vss vss sg13_lv_nmos w=1u l=0.5u

* bias shunt, ibias at 3 to 6 mV with the 10 uA bench bias flowing in
* At minimum length even 10 um sank under 1 uA with 0.45 V on its gate (ss, -40 C), so the EA kept
* its bias while vin ramped and pulled the pass gate down. This one leaks 60 nA of the bias at ff,
* 105 C with en high.
XMS ibias off vss vss sg13_lv_nmos w=4u l=0.5u

* gate pull-up, 9.8 nA into gate at ff, 105 C, 1.32 V with en high
* Wide and at l=0.25u, so that the gate follows vin from about 0.5 V while vin ramps at ss, -40 C.
XMU gate on vin vin sg13_lv_pmos w=10u l=0.25u ng=2

* output discharge, 60 pF below 0.1 V in 0.8 to 1.2 us, 41 nA at ff, 105 C with en high
* The long channel turns on at low vin during a ramp, and about 3 kOhm holds vout at 5 mV against
* the pass device's 2 uA of leakage at ff, 105 C.
XMD vout off vss vss sg13_lv_nmos w=4u l=4u

.ends phelio_pd
