* phelio_ilim: current limit, a sense finger of the pass device with its servo and clamp

* MOS junction areas are left to the kit, which computes them when as and ad are zero.

.subckt phelio_ilim vin vss gate vout ibias

* sense, one 1 um finger of the pass device's 200 um
* 25 uA at the limit. A finger of the pass device's 5 um would take 125 uA, and a narrower one
* matches worse.
XMS sd gate vin vin sg13_lv_pmos w=1u l=0.13u

* servo, common-gate pair holding sd at vout, 1 um fingers as drawn in one common-centroid row
* In dropout the pass device is in triode at 37 mV, so sd must follow vout to a few millivolts.
* XMC2's bias follows the sense current (XMCT, a fifth of it) so that the pair stays at equal
* density from light load to the limit. With a fixed 0.5 uA, sd sat 50 to 60 mV above vout near
* the limit at ss, -40 C, where the pass device is in triode, and the sense read 60 % of its share.
XMC2 cg cg vout vin sg13_lv_pmos w=2u l=1u ng=2
XMC1 sn cg sd vin sg13_lv_pmos w=10u l=1u ng=10
XMCT cg sn vss vss sg13_lv_nmos w=0.4u l=1u
* 0.3 uA keeps cg defined with no load
XMCB cg ibias vss vss sg13_lv_nmos w=0.5u l=4u

* sense mirror, 1 um fingers as drawn
XMN1 sn sn vss vss sg13_lv_nmos w=2u l=1u ng=2
XMN2 y sn vss vss sg13_lv_nmos w=2u l=1u ng=2

* reference, 25 uA from a 1 uA copy of the bench bias
* XMR conducts only what XMN2 draws until the sense passes 25 uA, so it costs nothing at idle.
XMRB rb ibias vss vss sg13_lv_nmos w=1u l=2u
XMRD rb rb vin vin sg13_lv_pmos w=1u l=2u
XMR y rb vin vin sg13_lv_pmos w=25u l=2u ng=5

* clamp, the sense current above the reference, times 8, into the gate
* The EA sinks up to 8 uA from the gate, so a gain of 8 overrides it within 1 uA of sense current
* (0.2 mA of load). Small devices keep the pole at y above the limit loop's crossover.
XMD y y vin vin sg13_lv_pmos w=0.5u l=0.5u
XMO gate y vin vin sg13_lv_pmos w=4u l=0.5u ng=8

.ends phelio_ilim
