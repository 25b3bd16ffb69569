* phelio_core: error amplifier, pass device, Miller capacitor, divider and current limit

.include phelio_ea.spice
.include phelio_pass.spice
.include phelio_cm.spice
.include phelio_div.spice
.include phelio_ilim.spice

.subckt phelio_core vin vss vout vref fb fb_ea gate ibias

XEA vin vss fb_ea vref gate ibias phelio_ea
XPASS vin gate vout phelio_pass
XCM vout gate phelio_cm
XDIV vout fb vss phelio_div
XILIM vin vss gate vout ibias phelio_ilim

.ends phelio_core
