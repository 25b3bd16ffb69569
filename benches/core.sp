phelio_core alone powered up into 1 mA with the output capacitor

.include ../spice/phelio_core.spice
.include ../spice/phelio_cout.spice

VSUP vsup 0 pwl(0 0 1u 0 11u {vdd})
RSUP vsup vin 0.2

* reference buffer and bench bias
VREFSRC vref_src 0 0.8
RREF vref_src vref 1k
CREF vref 0 2p
IBIAS 0 ibias 10u
RBIAS ibias 0 10meg
CBIAS ibias 0 1p

* fb and the EA input joined as in the macro, with the comparators' and mux's load on fb
XCORE vin 0 vout vref fb fb gate ibias phelio_core
CFB fb 0 100f
XCOUT vout 0 phelio_cout

* 1 mA at 1.000 V
RLOAD vout 0 1k
CLOAD vout 0 2p

* The record ends at 30 us as in the powerup bench. With no clock to hold small steps the
* largest step is 20 ns, which keeps the overshoot within 0.02 mV of a 10 ns step with
* reltol=1e-4 (core bench at the three corners).
.control
set wr_singlescale
set wr_vecnames
option reltol=1e-3
save vin vout
tran 10n 30u 0 20n uic
linearize vin vout
wrdata powerup.txt vin vout
.endc

.end
