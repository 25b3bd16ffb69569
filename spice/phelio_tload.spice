* phelio_tload: binary-weighted test load and a standing bleed, mirrored from the EA bias diode

* MOS junction areas are left to the kit, which computes them when as and ad are zero.

.subckt phelio_tload vout vss ibias tl0 tl1 tl2 tl3 bleed

* bias filter, about 28 kOhm into 2.4 pF and the sink gates
XRF ibias bias vss rhigh w=1u l=20u
XCF bias vss cap_cmim w=40u l=40u

* sinks, 121 uA per unit at typical
* A unit is two 20.15 um fingers at l=1u. Against the 2 um fingers of the bias diode, the wide
* fingers lose current when hot and so offset the rise of the drain with process, and the ratio
* holds within 1 % over the corners where l=2u or narrow sinks drift by 10 to 20 %. When cold
* they draw 7 % more at ff, so the unit sits 3 % under 125 uA to keep code 15 under 2 mA there.
XS0 drain0 bias vss vss sg13_lv_nmos w=40.3u l=1u ng=2
XS1 drain1 bias vss vss sg13_lv_nmos w=80.6u l=1u ng=4
XS2 drain2 bias vss vss sg13_lv_nmos w=161.2u l=1u ng=8
XS3 drain3 bias vss vss sg13_lv_nmos w=322.4u l=1u ng=16

* bleed, 16 uA always on
* With vout unloaded the output pole falls below the loop's unity-gain frequency and the margin
* goes negative (-17 deg at ss, -40 C). Six fingers at l=2u, close to the bias diode's own 2u/2u,
* track it over the corners. 16 uA gives 30 deg at zero load and keeps iq 5 uA under its limit.
* The drain has its own port so that the test load bench can tell the bleed from the codes, and
* the macro ties it to vout.
XB bleed bias vss vss sg13_lv_nmos w=13u l=2u ng=6

* drain switches, 10 um per unit
* Their gates swing to vout, not vin, so as cascodes they hold the sink drains at 0.36 V (ss) to
* 0.52 V (ff) whatever the supply is. Minimum length leaks least (4 nA/um at ff, 105 C).
XW0 vout on0 drain0 vss sg13_lv_nmos w=10u l=0.13u ng=2
XW1 vout on1 drain1 vss sg13_lv_nmos w=20u l=0.13u ng=4
XW2 vout on2 drain2 vss sg13_lv_nmos w=40u l=0.13u ng=8
XW3 vout on3 drain3 vss sg13_lv_nmos w=80u l=0.13u ng=16

* bit buffers on vout
XP0 off0 tl0 vout vout sg13_lv_pmos w=1u l=0.13u
XN0 off0 tl0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XP1 off1 tl1 vout vout sg13_lv_pmos w=1u l=0.13u
XN1 off1 tl1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XP2 off2 tl2 vout vout sg13_lv_pmos w=1u l=0.13u
XN2 off2 tl2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XP3 off3 tl3 vout vout sg13_lv_pmos w=1u l=0.13u
XN3 off3 tl3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XP4 on0 off0 vout vout sg13_lv_pmos w=2u l=0.13u
XN4 on0 off0 vss vss sg13_lv_nmos w=1u l=0.13u
XP5 on1 off1 vout vout sg13_lv_pmos w=2u l=0.13u
XN5 on1 off1 vss vss sg13_lv_nmos w=1u l=0.13u
XP6 on2 off2 vout vout sg13_lv_pmos w=2u l=0.13u
XN6 on2 off2 vss vss sg13_lv_nmos w=1u l=0.13u
XP7 on3 off3 vout vout sg13_lv_pmos w=2u l=0.13u
XN7 on3 off3 vss vss sg13_lv_nmos w=1u l=0.13u

* kick cancellation
* A sink drain that rises from 0 V pushes about 20 fC per unit into bias (channel charge and
* overlap). Code 15 would lift the gates by 36 to 56 mV and the load by 60 % for a few hundred
* ns. The inverted bit takes the charge back through about 19 fF of MIM per unit.
XK0 bias off0 cap_cmim w=3.5u l=3.5u
XK1 bias off1 cap_cmim w=3.5u l=7u
XK2 bias off2 cap_cmim w=7u l=7u
XK3 bias off3 cap_cmim w=7u l=14u

* wire loads
XCWB bias vss cparasitic c=40f
XCW0 drain0 vss cparasitic c=5f
XCW1 drain1 vss cparasitic c=10f
XCW2 drain2 vss cparasitic c=20f
XCW3 drain3 vss cparasitic c=40f
XCWL bleed vss cparasitic c=5f

.ends phelio_tload
