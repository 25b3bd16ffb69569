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
XW0 vout gate0 drain0 vss sg13_lv_nmos w=10u l=0.13u ng=2
XW1 vout gate1 drain1 vss sg13_lv_nmos w=20u l=0.13u ng=4
XW2 vout gate2 drain2 vss sg13_lv_nmos w=40u l=0.13u ng=8
XW3 vout gate3 drain3 vss sg13_lv_nmos w=80u l=0.13u ng=16

* bit buffers on vout
* off is the inverse of a bit and on the bit itself, both with nanosecond edges. They only steer
* the slow stages below, so the second inverter is as small as the first.
XP0 off0 tl0 vout vout sg13_lv_pmos w=1u l=0.13u
XN0 off0 tl0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XP1 off1 tl1 vout vout sg13_lv_pmos w=1u l=0.13u
XN1 off1 tl1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XP2 off2 tl2 vout vout sg13_lv_pmos w=1u l=0.13u
XN2 off2 tl2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XP3 off3 tl3 vout vout sg13_lv_pmos w=1u l=0.13u
XN3 off3 tl3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XP4 on0 off0 vout vout sg13_lv_pmos w=1u l=0.13u
XN4 on0 off0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XP5 on1 off1 vout vout sg13_lv_pmos w=1u l=0.13u
XN5 on1 off1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XP6 on2 off2 vout vout sg13_lv_pmos w=1u l=0.13u
XN6 on2 off2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XP7 on3 off3 vout vout sg13_lv_pmos w=1u l=0.13u
XN7 on3 off3 vss vss sg13_lv_nmos w=0.5u l=0.13u

* slow stages, one unit stage repeated with m equal to the bit's sink units
* A switch passes its unit current while its gate crosses about 0.37 V (10 to 90 %, from 0.39
* to 0.75 V at typical, hand runs of one bit with its gate ramped), so each gate is driven by a
* few tens of nA into about 120 fF and the load current moves in about 1 us. Each bit drives its kick capacitor from the same gate, so
* the cancelling charge moves with the sink drains. No stage draws current once its gate has
* settled low, so with tl at 0 the block draws only leakage.
*   XGS XGE      branch of the gate pull-up, 32 nA while the bit is high
*   XGD XGU      2:3 mirror onto the gate, so that a gate rises 1.5 times as fast as it falls.
*                At ss the switch's range sits high (0.49 to 0.79 V), and a bit that turns on
*                must reach it about when a bit that turns off leaves it, or a swap such as 4 to
*                8 dips the load.
*   XGR          shuts the mirror as the bit falls
*   XGT XGN      gate pull-down, 32 nA while the bit is low
*   XGC          MIM, 7 x 10 um per unit. An NMOS capacitor would take a tenth of the area but
*                leaks 7 nA per unit through its oxide at ff, 105 C, which held the gate 12 mV
*                under vout and code 15 0.3 % low (tload bench at ff, schematic).
*   XKS XKE XKN  kick pull-down, which starts as the gate passes the threshold that the switch
*                sees, with the drain. 0.15u/60u gives about 14 nA, so the kick node falls over
*                about 1.5 us and covers the drain's last rise. A wider source of that current
*                holds so much charge at its drain that the kick node fell three times faster
*                than that at first (tload bench at ff, -40 C, schematic).
*   XKP XKQ      kick pull-up, on while the bit is low. XKP conducts once the gate has fallen a
*                PMOS threshold below vout, and more the lower it falls. With 8u the kick node
*                rises in about 0.6 us at typical, a few tenths of a us after the drains have
*                returned, later at ss and a little ahead of them at ff, because its onset
*                follows the PMOS threshold and the drains follow the NMOS one.
*   XK           MIM, 4 x 4 um per unit for 24 fF. A rising drain pushes 18 fC (ss) to 25 fC
*                (ff) into bias (hand runs of one bit with bias held), and swung by vout this
*                covers the fast case, so the load ends a step low rather than high.
* Every current source is a long NMOS on ibias with its source on vss, so that no node beside
* it floats: a floating node next to a long device dumped its charge onto ibias at the next edge.
* Their gates sit on ibias, not on bias, because their drains switch and would kick the sinks.
* 0.3u/40u holds 28.6 to 37.8 nA over the corners and crossings, where 0.15u devices drift by a
* third (hand DC runs of the devices alone).

* bit 0, 1 unit
XGS0 branch0 ibias vss vss sg13_lv_nmos w=0.3u l=40u m=1
XGE0 mirror0 on0 branch0 vss sg13_lv_nmos w=0.15u l=0.13u m=1
XGD0 mirror0 mirror0 vout vout sg13_lv_pmos w=0.3u l=1u m=2
XGR0 mirror0 on0 vout vout sg13_lv_pmos w=0.15u l=0.13u m=1
XGU0 gate0 mirror0 vout vout sg13_lv_pmos w=0.3u l=1u m=3
XGT0 down0 ibias vss vss sg13_lv_nmos w=0.3u l=40u m=1
XGN0 gate0 off0 down0 vss sg13_lv_nmos w=0.15u l=0.13u m=1
XGC0 gate0 vss cap_cmim w=7u l=10u
XKS0 ksink0 ibias vss vss sg13_lv_nmos w=0.15u l=60u m=1
XKE0 kmid0 on0 ksink0 vss sg13_lv_nmos w=0.15u l=0.13u m=1
XKN0 kick0 gate0 kmid0 vss sg13_lv_nmos w=0.15u l=0.13u m=1
XKP0 khead0 gate0 vout vout sg13_lv_pmos w=0.15u l=8u m=1
XKQ0 kick0 on0 khead0 vout sg13_lv_pmos w=0.15u l=0.13u m=1
XK0 bias kick0 cap_cmim w=4u l=4u

* bit 1, 2 units
XGS1 branch1 ibias vss vss sg13_lv_nmos w=0.3u l=40u m=2
XGE1 mirror1 on1 branch1 vss sg13_lv_nmos w=0.15u l=0.13u m=2
XGD1 mirror1 mirror1 vout vout sg13_lv_pmos w=0.3u l=1u m=4
XGR1 mirror1 on1 vout vout sg13_lv_pmos w=0.15u l=0.13u m=2
XGU1 gate1 mirror1 vout vout sg13_lv_pmos w=0.3u l=1u m=6
XGT1 down1 ibias vss vss sg13_lv_nmos w=0.3u l=40u m=2
XGN1 gate1 off1 down1 vss sg13_lv_nmos w=0.15u l=0.13u m=2
XGC1 gate1 vss cap_cmim w=7u l=20u
XKS1 ksink1 ibias vss vss sg13_lv_nmos w=0.15u l=60u m=2
XKE1 kmid1 on1 ksink1 vss sg13_lv_nmos w=0.15u l=0.13u m=2
XKN1 kick1 gate1 kmid1 vss sg13_lv_nmos w=0.15u l=0.13u m=2
XKP1 khead1 gate1 vout vout sg13_lv_pmos w=0.15u l=8u m=2
XKQ1 kick1 on1 khead1 vout sg13_lv_pmos w=0.15u l=0.13u m=2
XK1 bias kick1 cap_cmim w=4u l=8u

* bit 2, 4 units
XGS2 branch2 ibias vss vss sg13_lv_nmos w=0.3u l=40u m=4
XGE2 mirror2 on2 branch2 vss sg13_lv_nmos w=0.15u l=0.13u m=4
XGD2 mirror2 mirror2 vout vout sg13_lv_pmos w=0.3u l=1u m=8
XGR2 mirror2 on2 vout vout sg13_lv_pmos w=0.15u l=0.13u m=4
XGU2 gate2 mirror2 vout vout sg13_lv_pmos w=0.3u l=1u m=12
XGT2 down2 ibias vss vss sg13_lv_nmos w=0.3u l=40u m=4
XGN2 gate2 off2 down2 vss sg13_lv_nmos w=0.15u l=0.13u m=4
XGC2 gate2 vss cap_cmim w=14u l=20u
XKS2 ksink2 ibias vss vss sg13_lv_nmos w=0.15u l=60u m=4
XKE2 kmid2 on2 ksink2 vss sg13_lv_nmos w=0.15u l=0.13u m=4
XKN2 kick2 gate2 kmid2 vss sg13_lv_nmos w=0.15u l=0.13u m=4
XKP2 khead2 gate2 vout vout sg13_lv_pmos w=0.15u l=8u m=4
XKQ2 kick2 on2 khead2 vout sg13_lv_pmos w=0.15u l=0.13u m=4
XK2 bias kick2 cap_cmim w=8u l=8u

* bit 3, 8 units
XGS3 branch3 ibias vss vss sg13_lv_nmos w=0.3u l=40u m=8
XGE3 mirror3 on3 branch3 vss sg13_lv_nmos w=0.15u l=0.13u m=8
XGD3 mirror3 mirror3 vout vout sg13_lv_pmos w=0.3u l=1u m=16
XGR3 mirror3 on3 vout vout sg13_lv_pmos w=0.15u l=0.13u m=8
XGU3 gate3 mirror3 vout vout sg13_lv_pmos w=0.3u l=1u m=24
XGT3 down3 ibias vss vss sg13_lv_nmos w=0.3u l=40u m=8
XGN3 gate3 off3 down3 vss sg13_lv_nmos w=0.15u l=0.13u m=8
XGC3 gate3 vss cap_cmim w=20u l=28u
XKS3 ksink3 ibias vss vss sg13_lv_nmos w=0.15u l=60u m=8
XKE3 kmid3 on3 ksink3 vss sg13_lv_nmos w=0.15u l=0.13u m=8
XKN3 kick3 gate3 kmid3 vss sg13_lv_nmos w=0.15u l=0.13u m=8
XKP3 khead3 gate3 vout vout sg13_lv_pmos w=0.15u l=8u m=8
XKQ3 kick3 on3 khead3 vout sg13_lv_pmos w=0.15u l=0.13u m=8
XK3 bias kick3 cap_cmim w=8u l=16u

* wire loads
XCWB bias vss cparasitic c=40f
XCW0 drain0 vss cparasitic c=5f
XCW1 drain1 vss cparasitic c=10f
XCW2 drain2 vss cparasitic c=20f
XCW3 drain3 vss cparasitic c=40f
XCG0 gate0 vss cparasitic c=2f
XCG1 gate1 vss cparasitic c=4f
XCG2 gate2 vss cparasitic c=8f
XCG3 gate3 vss cparasitic c=16f
XCK0 kick0 vss cparasitic c=2f
XCK1 kick1 vss cparasitic c=4f
XCK2 kick2 vss cparasitic c=8f
XCK3 kick3 vss cparasitic c=16f
XCWL bleed vss cparasitic c=5f

.ends phelio_tload
