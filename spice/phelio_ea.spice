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

* PMOS diode loads
XM3 d1 d1 vin vin sg13_lv_pmos w=8u l=2u ng=2
XM4 d2 d2 vin vin sg13_lv_pmos w=8u l=2u ng=2

* output mirrors, alpha = 2
XM5 out d1 vin vin sg13_lv_pmos w=16u l=2u ng=4
XM6 d6 d2 vin vin sg13_lv_pmos w=16u l=2u ng=4

* wide-swing cascode NMOS mirror to the output
* The plain mirror gave 35 dB and 10 mV of systematic offset because
* the NMOS output resistance at 4 uA is only about 0.6 MOhm.
* M7 and M8 sit in moderate inversion so their gate (0.38 V at ff, 105 C)
* leaves the cascodes room above the 0.13 to 0.29 V drop of the bias resistor.
XM7 s7 d6 vss vss sg13_lv_nmos w=2u l=4u
XM7C d6 vcn s7 vss sg13_lv_nmos w=16u l=1u ng=4
XM8 s8 d6 vss vss sg13_lv_nmos w=2u l=4u
XM8C out vcn s8 vss sg13_lv_nmos w=16u l=1u ng=4

* cascode bias, 1 uA through 200 kOhm on a diode of the cascodes' density
XMNB pb ibias vss vss sg13_lv_nmos w=1u l=2u
XMPB pb pb vin vin sg13_lv_pmos w=2u l=2u
XMPC vcn pb vin vin sg13_lv_pmos w=2u l=2u
XRC vcn nc vss rhigh w=0.5u l=68u
XMNC nc nc vss vss sg13_lv_nmos w=4u l=1u

* wire loads
XCW1 d1 vss cparasitic c=5f
XCW2 d2 vss cparasitic c=5f
XCW6 d6 vss cparasitic c=5f
XCWT tail vss cparasitic c=5f

.ends phelio_ea
