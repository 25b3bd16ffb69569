phelio loop gain, broken between fb and the error amplifier input

.include ../spice/phelio.spice
.include lib/inputs.sp
.include lib/enable.sp
.include lib/load.sp
.include lib/controls_off.sp

.param iload=1m

VSUP vsup 0 {vdd}
RSUP vsup vin 0.2

XDUT vin 0 en vout vref ibias clk vlo vhi test_en tl0 tl1 tl2 tl3 flag_lo flag_hi
+ msel0 msel1 atest fb fb_ea phelio_open

* Middlebrook probe: series voltage and shunt current injection at fb
VINJ fb_ea fb dc 0 ac 1
IINJ 0 fb dc 0 ac 0

VLOADSET loadset 0 {iload}
XLOAD vout loadset cdr_load
CLOAD vout 0 2p

.control
set wr_singlescale
set wr_vecnames
ac dec 50 10 1g
let forward = v(fb_ea)
let return = v(fb)
let probe = i(vinj)
wrdata voltage.txt forward return probe

alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 50 10 1g
let forward = v(fb_ea)
let return = v(fb)
let probe = i(vinj)
wrdata current.txt forward return probe
.endc

.end
