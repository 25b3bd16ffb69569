* phelio_ea: a rise of inp lifts out, so with inp on fb the loop is negative through the PMOS pass device

* MOS junction areas are left to the kit, which computes them when as and ad are zero.

.subckt phelio_ea vin vss inp inn out ibias

* bias diode, sinks the 10 uA bench bias
XMB ibias ibias vss vss sg13_lv_nmos w=10u l=2u ng=5

* tail, 4 uA
XMT tail ibias vss vss sg13_lv_nmos w=4u l=2u ng=2

* input pair, weak inversion for gm, area for offset
XM1 d1 inp tail vss sg13_lv_nmos w=16u l=1u ng=4
XM2 d2 inn tail vss sg13_lv_nmos w=16u l=1u ng=4

* wide-swing cascode PMOS loads and output mirrors, alpha = 2
* Above the dominant pole Cm holds the gate still while vin moves, so the output
* mirrors' drain conductance turns supply ripple into an input error. Plain
* mirrors left 41 dB of rejection at 1 kHz (ff, 105 C, 1.2 V).
XM3 s3 d1 vin vin sg13_lv_pmos w=8u l=2u ng=2
XM3C d1 vcp s3 vin sg13_lv_pmos w=16u l=1u ng=4
XM4 s4 d2 vin vin sg13_lv_pmos w=8u l=2u ng=2
XM4C d2 vcp s4 vin sg13_lv_pmos w=16u l=1u ng=4
XM5 s5 d1 vin vin sg13_lv_pmos w=16u l=2u ng=4
XM5C out vcp s5 vin sg13_lv_pmos w=32u l=1u ng=8
XM6 s6 d2 vin vin sg13_lv_pmos w=16u l=2u ng=4
XM6C d6 vcp s6 vin sg13_lv_pmos w=32u l=1u ng=8

* wide-swing cascode NMOS mirror to the output
* The plain mirror gave 35 dB and 10 mV of systematic offset because
* the NMOS output resistance at 4 uA is only about 0.6 MOhm.
* M7 and M8 sit in moderate inversion so their gate (0.38 V at ff, 105 C)
* leaves the cascodes room above the 0.2 to 0.25 V drain drop of the mirror.
XM7 s7 d6 vss vss sg13_lv_nmos w=2u l=4u
XM7C d6 vcn s7 vss sg13_lv_nmos w=16u l=1u ng=4
XM8 s8 d6 vss vss sg13_lv_nmos w=2u l=4u
XM8C out vcn s8 vss sg13_lv_nmos w=16u l=1u ng=4

* NMOS cascode bias, 1 uA through 150 kOhm on a diode of a quarter of the
* cascodes' density, so the mirror's drain drop grows with temperature as its
* saturation voltage does while the resistor's falls
XMNB pb ibias vss vss sg13_lv_nmos w=1u l=2u
XMPB pb pb vin vin sg13_lv_pmos w=2u l=2u
XMPC vcn pb vin vin sg13_lv_pmos w=2u l=2u
XRC vcn nc vss rhigh w=0.5u l=51u
XMNC nc nc vss vss sg13_lv_nmos w=1u l=1u

* PMOS cascode bias, 1 uA through 100 kOhm below a diode of a sixteenth of the
* cascodes' density, for the same reason
XMNP vcp ibias vss vss sg13_lv_nmos w=1u l=2u
XRP pc vcp vss rhigh w=0.5u l=34u
XMPP pc pc vin vin sg13_lv_pmos w=1u l=2u

.ends phelio_ea
