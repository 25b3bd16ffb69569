phelio quiescent current at 0.1 mA, test off, clock running

.include ../spice/phelio.spice
.include lib/inputs.sp
.include lib/enable.sp
.include lib/load.sp
.include lib/controls_off.sp

VSUP vsup 0 {vdd}
RSUP vsup vin 0.2

XDUT vin 0 en vout vref ibias clk vlo vhi test_en tl0 tl1 tl2 tl3 flag_lo flag_hi
+ msel0 msel1 atest phelio

VSENSE vout load 0
VLOADSET loadset 0 0.1m
XLOAD load loadset cdr_load
CLOAD vout 0 2p

.control
set wr_singlescale
set wr_vecnames
tran 5n 30u
let supply = -i(vsup)
let load = i(vsense)
wrdata iq.txt supply load
.endc

.end
