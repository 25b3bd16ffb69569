phelio current limit: load swept to 15 mA, vout shorted through 1 Ohm and released, and an overload of 1.5 times the limit

.include ../spice/phelio.spice
.include lib/inputs.sp
.include lib/enable.sp
.include lib/load.sp
.include lib/controls_off.sp
.include lib/source_stepping.sp

VSUP vsup 0 {vdd}
RSUP vsup vin 0.2

XDUT vin 0 en vout vref ibias clk vlo vhi test_en tl0 tl1 tl2 tl3 flag_lo flag_hi
+ msel0 msel1 atest phelio

* load setting: swept in DC, 1 mA in the short's run, stepped to the overload from .control
VLOADSET loadset 0 dc 1m pulse(1m 1m 1u 10n 10n 1 2)
XLOAD vout loadset cdr_load
CLOAD vout 0 2p

* bench short, a conductance that closes to 1 S in 10 ns at 1 us and opens at 6 us
VSHORT short_on 0 dc 0 pulse(0 1 1u 10n 10n 5u 1)
BSHORT vout 0 I = v(short_on) * v(vout)

* The configuration's reltol=1e-4 stays. At 1e-3 the short's run stopped twice on a time step too
* small about 0.5 us after the release (a 10 us short, at tt with the first cut of the limit and
* at ff, -40 C), it saved at most a second, and the peak current moved by up to 3 %.
.control
set wr_singlescale
set wr_vecnames
save v(vout) i(vsup) v(short_on) v(loadset)

dc VLOADSET 0 15m 0.1m
let supply = -i(vsup)
let vout = v(vout)
wrdata short_sweep.txt vout supply

* At 15 mA a limited part has let vout fall onto the load's fold-back, so the current from vin
* there is the limit.
let overload = 1.5 * supply[length(supply) - 1]
set overload_setting = $&overload

* The clock is held low in both transients. With the test off it only drives the comparators'
* clock gates, and its edges made 9,000 of the short's 9,800 time points (41 s at tt against
* 5.4 s) while moving no figure by more than 0.2 mV or 0.01 mA (short bench at tt).
alter @vclk[pulse] = [ 0 0 0 1n 1n 1 2 ]

* The current settles within 1 us of the short. The record runs 25 us past the release, so a
* recovery of up to 20 us is still timed. A 10 ns largest step moved the overshoot by 0.3 mV and
* the other figures by under 0.1 % (short bench at tt).
tran 10n 31u 0 50n
let supply = -i(vsup)
let vout = v(vout)
let short = v(short_on)
wrdata short.txt vout supply short

* overload, held 6 us, where vout settles within 1 mV in about 1 us
alter @vshort[pulse] = [ 0 0 1u 10n 10n 5u 1 ]
alter @vloadset[pulse] = [ 1m $overload_setting 1u 10n 10n 1 2 ]
tran 10n 7u 0 20n
let vout = v(vout)
let load = v(loadset)
wrdata short_overload.txt vout load
.endc

.end
