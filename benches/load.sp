phelio load regulation, DC sweep of the load from 0.1 to 2 mA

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

VLOADSET loadset 0 1m
XLOAD vout loadset cdr_load
CLOAD vout 0 2p

.control
set wr_singlescale
set wr_vecnames
dc VLOADSET 0.1m 2m 0.05m
let vout = v(vout)
wrdata load.txt vout
.endc

.end
