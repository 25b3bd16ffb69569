* phelio_mux: analog test mux onto atest, break-before-make, each input behind series rhigh

* MOS junction areas are left to the kit, which computes them when as and ad are zero.

.subckt phelio_mux vin vss msel0 msel1 vout fb gate atest

* select inverters
XPI0 msel0_n msel0 vin vin sg13_lv_pmos w=0.5u l=0.13u
XNI0 msel0_n msel0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPI1 msel1_n msel1 vin vin sg13_lv_pmos w=0.5u l=0.13u
XNI1 msel1_n msel1 vss vss sg13_lv_nmos w=0.3u l=0.13u

* decode, active low: vout on 01, fb on 10, gate on 11
XPDV1 request_vout_n msel0 vin vin sg13_lv_pmos w=0.5u l=0.13u
XPDV2 request_vout_n msel1_n vin vin sg13_lv_pmos w=0.5u l=0.13u
XNDV1 request_vout_n msel0 stack_vout vss sg13_lv_nmos w=0.5u l=0.13u
XNDV2 stack_vout msel1_n vss vss sg13_lv_nmos w=0.5u l=0.13u
XPDF1 request_fb_n msel0_n vin vin sg13_lv_pmos w=0.5u l=0.13u
XPDF2 request_fb_n msel1 vin vin sg13_lv_pmos w=0.5u l=0.13u
XNDF1 request_fb_n msel0_n stack_fb vss sg13_lv_nmos w=0.5u l=0.13u
XNDF2 stack_fb msel1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XPDG1 request_gate_n msel0 vin vin sg13_lv_pmos w=0.5u l=0.13u
XPDG2 request_gate_n msel1 vin vin sg13_lv_pmos w=0.5u l=0.13u
XNDG1 request_gate_n msel0 stack_gate vss sg13_lv_nmos w=0.5u l=0.13u
XNDG2 stack_gate msel1 vss vss sg13_lv_nmos w=0.5u l=0.13u

* break-before-make
* Each enable rises through a starved PMOS into a MOS capacitor and falls through a strong NMOS,
* so a path turns on 16 to 35 ns after its code appears and off within about 1 ns. A code that
* two bits pass through for less than 5 ns never turns its path on, and a longer one still
* cannot overlap the paths on either side of it.
XPSV slow_vout request_vout_n vin vin sg13_lv_pmos w=0.15u l=20u
XNSV slow_vout request_vout_n vss vss sg13_lv_nmos w=1u l=0.13u
XCSV slow_vout vss vss vss sg13_lv_nmos w=5u l=5u
XPSF slow_fb request_fb_n vin vin sg13_lv_pmos w=0.15u l=20u
XNSF slow_fb request_fb_n vss vss sg13_lv_nmos w=1u l=0.13u
XCSF slow_fb vss vss vss sg13_lv_nmos w=5u l=5u
XPSG slow_gate request_gate_n vin vin sg13_lv_pmos w=0.15u l=20u
XNSG slow_gate request_gate_n vss vss sg13_lv_nmos w=1u l=0.13u
XCSG slow_gate vss vss vss sg13_lv_nmos w=5u l=5u

* enable buffers
XPEV1 enable_vout_n slow_vout vin vin sg13_lv_pmos w=0.5u l=0.13u
XNEV1 enable_vout_n slow_vout vss vss sg13_lv_nmos w=0.3u l=0.13u
XPEV2 enable_vout enable_vout_n vin vin sg13_lv_pmos w=0.5u l=0.13u
XNEV2 enable_vout enable_vout_n vss vss sg13_lv_nmos w=0.3u l=0.13u
XPEF1 enable_fb_n slow_fb vin vin sg13_lv_pmos w=0.5u l=0.13u
XNEF1 enable_fb_n slow_fb vss vss sg13_lv_nmos w=0.3u l=0.13u
XPEF2 enable_fb enable_fb_n vin vin sg13_lv_pmos w=0.5u l=0.13u
XNEF2 enable_fb enable_fb_n vss vss sg13_lv_nmos w=0.3u l=0.13u
XPEG1 enable_gate_n slow_gate vin vin sg13_lv_pmos w=0.5u l=0.13u
XNEG1 enable_gate_n slow_gate vss vss sg13_lv_nmos w=0.3u l=0.13u
XPEG2 enable_gate enable_gate_n vin vin sg13_lv_pmos w=0.5u l=0.13u
XNEG2 enable_gate enable_gate_n vss vss sg13_lv_nmos w=0.3u l=0.13u

* series resistors, rhigh 0.5 um wide
* 10 MOhm on fb: the pin drawn from 0 V takes 80 nA, which lifts vout by 8 mV through the top
* divider unit at every corner because both are rhigh. The model puts half of a resistor's
* parasitic capacitance at each end, so the 3.09 mm are cut into ten 1 MOhm pieces of two runs
* each. fb then sees 36 fF at 2 MHz instead of 160 fF from a single piece.
XRF1 fb fb_1 vss rhigh w=0.5u l=154u b=1
XRF2 fb_1 fb_2 vss rhigh w=0.5u l=154u b=1
XRF3 fb_2 fb_3 vss rhigh w=0.5u l=154u b=1
XRF4 fb_3 fb_4 vss rhigh w=0.5u l=154u b=1
XRF5 fb_4 fb_5 vss rhigh w=0.5u l=154u b=1
XRF6 fb_5 fb_6 vss rhigh w=0.5u l=154u b=1
XRF7 fb_6 fb_7 vss rhigh w=0.5u l=154u b=1
XRF8 fb_7 fb_8 vss rhigh w=0.5u l=154u b=1
XRF9 fb_8 fb_9 vss rhigh w=0.5u l=154u b=1
XRF10 fb_9 fb_far vss rhigh w=0.5u l=154u b=1
* 2 MOhm on gate: a pin at 0 V or 1.0 V draws or feeds about 0.3 uA, which the EA absorbs with
* vout moving 9 mV at most (ff, pin at 0 V). 618 um in four runs.
XRG gate gate_far vss rhigh w=0.5u l=154u b=3
* 200 kOhm on vout: a pin at 0 V draws 5 uA, a step the loop follows within 1 mV, where a plain
* gate would share 20 pC with the 50 pF output and pull it down by about 0.3 V. 62 um.
XRV vout vout_far vss rhigh w=0.5u l=62u

* transmission gates
* The series rhigh sets each path's resistance, so the gates are minimum size. The NMOS of the fb
* gate is a stack of two, which keeps the leakage from fb to a pin at 0 V below 1 nA at ff, 105 C.
XTNV vout_far enable_vout atest vss sg13_lv_nmos w=0.15u l=0.13u
XTPV vout_far enable_vout_n atest vin sg13_lv_pmos w=0.3u l=1u
XTNF1 fb_far enable_fb fb_stack vss sg13_lv_nmos w=0.15u l=0.13u
XTNF2 fb_stack enable_fb atest vss sg13_lv_nmos w=0.15u l=0.13u
XTPF fb_far enable_fb_n atest vin sg13_lv_pmos w=0.3u l=1u
XTNG gate_far enable_gate atest vss sg13_lv_nmos w=0.15u l=0.13u
XTPG gate_far enable_gate_n atest vin sg13_lv_pmos w=0.3u l=1u

* wire loads
XCWA atest vss cparasitic c=30f
XCWF fb_far vss cparasitic c=5f
XCWG gate_far vss cparasitic c=5f
XCWV vout_far vss cparasitic c=5f

.ends phelio_mux
