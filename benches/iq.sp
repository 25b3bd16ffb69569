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

* The mean from 5 to 15 us of a 30 us record equals the mean from 20 to 30 us to 0.1 nA (iq bench
* at tt), so the record ends at 15 us. Between the clock's edges the current is flat, so the
* largest step is 50 ns. With that and reltol=1e-3 iq moved by 1.5 nA or less (iq bench at the
* three corners).
.control
set wr_singlescale
set wr_vecnames
option reltol=1e-3
save vsup#branch vsense#branch
tran 5n 15u 0 50n
let supply = -i(vsup)
let load = i(vsense)
wrdata iq.txt supply load
.endc

.end
