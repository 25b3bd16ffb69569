* phelio_core: error amplifier, pass device, Miller capacitor and divider

.include phelio_ea.spice
.include phelio_pass.spice
.include phelio_cm.spice
.include phelio_div.spice

.subckt phelio_core vin vss vout vref fb fb_ea gate ibias

XEA vin vss fb_ea vref gate ibias phelio_ea
XPASS vin gate vout phelio_pass
XCM vout gate phelio_cm
XDIV vout fb vss phelio_div

* wire loads
XCWG gate vss cparasitic c=30f
XCWF fb vss cparasitic c=20f
XCWO vout vss cparasitic c=50f

.ends phelio_core
