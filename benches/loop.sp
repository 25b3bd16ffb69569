phelio loop gain, broken between fb and the error amplifier input

.include ../spice/phelio.spice
.include lib/inputs.sp
.include lib/enable.sp
.include lib/load.sp
.include lib/controls_off.sp
.include lib/source_stepping.sp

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

* CDR domain's own capacitance, at the datasheet's bound
CLOAD vout 0 10p

.control
set wr_singlescale
set wr_vecnames
ac dec 50 10 1g
let forward = v(fb_ea)
let return = v(fb)
let probe = i(vinj)
wrdata voltage.txt forward return probe

* The second sweep solves its operating point from a fresh start, as the first does. Started from
* the state that the first sweep leaves, gmin and source stepping both failed at ss, -40 C with
* the gate on atest, and ngspice's transient fallback left the 20 pF pin at 0.10 V against 0.46 V.
reset
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 50 10 1g
let forward = v(fb_ea)
let return = v(fb)
let probe = i(vinj)
wrdata current.txt forward return probe
.endc

.end
