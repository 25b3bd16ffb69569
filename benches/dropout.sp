phelio dropout at 2 mA, input swept down from 1.32 V

.include ../spice/phelio.spice
.include lib/inputs.sp
.include lib/enable.sp
.include lib/load.sp
.include lib/controls_off.sp
.include lib/source_stepping.sp

VSUP vsup 0 1.32
RSUP vsup vin 0.2

XDUT vin 0 en vout vref ibias clk vlo vhi test_en tl0 tl1 tl2 tl3 flag_lo flag_hi
+ msel0 msel1 atest phelio

VLOADSET loadset 0 2m
XLOAD vout loadset cdr_load
CLOAD vout 0 2p

.control
set wr_singlescale
set wr_vecnames
dc VSUP 1.32 0.9 -2m
let vin = v(vin)
let vout = v(vout)
wrdata dropout.txt vin vout
.endc

.end
