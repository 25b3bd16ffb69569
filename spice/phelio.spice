* phelio: analog macro of the regulator with its self-test hardware

.include phelio_core.spice
.include phelio_cout.spice
.include phelio_tload.spice
.include phelio_cmp.spice
.include phelio_mux.spice
.include phelio_pd.spice

* The loop bench breaks the loop between fb and fb_ea, so the macro is
* written once with both nets as ports and phelio ties them.
.subckt phelio_open vin vss en vout vref ibias clk vlo vhi test_en tl0 tl1 tl2 tl3
+ flag_lo flag_hi msel0 msel1 atest fb fb_ea

XCORE vin vss vout vref fb fb_ea gate ibias phelio_core
XCOUT vout vss phelio_cout
XTLOAD vout vss ibias tl0 tl1 tl2 tl3 vout phelio_tload

* window comparators, each flag high on its good side
XLO vin vss clk test_en ibias fb vlo flag_lo phelio_cmp
XHI vin vss clk test_en ibias vhi fb flag_hi phelio_cmp

XMUX vin vss msel0 msel1 vout fb gate atest phelio_mux

XPD vin vss en ibias gate vout phelio_pd

* wire loads between blocks
XCWF fb vss cparasitic c=30f
XCWO vout vss cparasitic c=200f
XCWB ibias vss cparasitic c=50f
XCWE en vss cparasitic c=20f
XCWG gate vss cparasitic c=20f

.ends phelio_open

.subckt phelio vin vss en vout vref ibias clk vlo vhi test_en tl0 tl1 tl2 tl3
+ flag_lo flag_hi msel0 msel1 atest
XBODY vin vss en vout vref ibias clk vlo vhi test_en tl0 tl1 tl2 tl3
+ flag_lo flag_hi msel0 msel1 atest fb fb phelio_open
.ends phelio
