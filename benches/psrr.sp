phelio supply rejection at 2 mA

.include ../spice/phelio.spice
.include lib/inputs.sp
.include lib/enable.sp
.include lib/load.sp
.include lib/controls_off.sp
.include lib/source_stepping.sp

VSUP vsup 0 dc {vdd} ac 1
RSUP vsup vin 0.2

XDUT vin 0 en vout vref ibias clk vlo vhi test_en tl0 tl1 tl2 tl3 flag_lo flag_hi
+ msel0 msel1 atest phelio

VLOADSET loadset 0 2m
XLOAD vout loadset cdr_load
CLOAD vout 0 2p

.control
set wr_singlescale
set wr_vecnames
ac dec 20 100 10meg
let ripple_in = v(vin)
let ripple_out = v(vout)
wrdata psrr.txt ripple_in ripple_out
.endc

.end
