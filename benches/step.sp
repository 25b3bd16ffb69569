phelio load step, 0.1 to 2 mA and back with 1 us edges

.include ../spice/phelio.spice
.include lib/inputs.sp
.include lib/enable.sp
.include lib/load.sp
.include lib/controls_off.sp

VSUP vsup 0 {vdd}
RSUP vsup vin 0.2

XDUT vin 0 en vout vref ibias clk vlo vhi test_en tl0 tl1 tl2 tl3 flag_lo flag_hi
+ msel0 msel1 atest phelio

* vout holds its level to within 5 uV from 4 us after the operating point and from 9 us after
* the rising edge (a 60 us record at the three corners), so the edges are at 5 and 15 us.
VLOADSET loadset 0 pwl(0 0.1m 5u 0.1m 6u 2m 15u 2m 16u 0.1m 25u 0.1m)
XLOAD vout loadset cdr_load
CLOAD vout 0 2p

* The dip is deepest about 100 ns into the rising edge, so the largest step is 10 ns (20 ns
* made it 0.4 mV deeper at tt). With reltol=1e-3 and the shorter record the undershoot moves by
* 0.15 mV or less from the 60 us run with 5 ns and 1e-4 (step bench at the three corners).
.control
set wr_singlescale
set wr_vecnames
option reltol=1e-3
save vout
tran 5n 25u 0 10n
linearize vout
wrdata step.txt vout
.endc

.end
