phelio power-down, vin ramped with en low, then en raised and dropped, load iload while en is high

.include ../spice/phelio.spice
.include lib/inputs.sp
.include lib/controls_off.sp

.param iload=1e-4

* rail ramped from 0 V in 10 us, en low throughout
VSUP vsup 0 pwl(0 0 1u 0 11u {vdd})
RSUP vsup vin 0.2

* power controller's logic driver, en high from 15 to 37 us
VEN en_src 0 pwl(0 0 15u 0 15.002u {vdd} 37u {vdd} 37.002u 0)
REN en_src en 1k
CEN en 0 0.5p

XDUT vin 0 en vout vref ibias clk vlo vhi test_en tl0 tl1 tl2 tl3 flag_lo flag_hi
+ msel0 msel1 atest phelio

* load of 1 V / iload, switched on 1 us before en rises and off 1 us before it falls, so the
* discharge is timed with nothing on vout but the CDR's own capacitance
VLOADON load_on 0 pwl(0 0 14u 0 14.1u 1 35.9u 1 36u 0)
SLOAD vout load load_on 0 load_switch
RLOAD load 0 {1 / iload}
.model load_switch sw vt=0.5 vh=0.1 ron=0.1 roff=1e12

* CDR domain's own capacitance, at the datasheet's bound
CLOAD vout 0 10p

.control
set wr_singlescale
set wr_vecnames

* reltol=1e-3 saves a third of the time points, most of which come from the clock's edges, and
* moves no figure by more than 0.1 % of its limit (pd bench, three corners, both loads). The
* 10 ns largest step stays because the overshoot at start rose by 0.5 mV at 20 ns and by 1.6 mV
* at 50 ns (pd bench at ss, 0.1 mA).
option reltol=1e-3
save v(vout) v(en) v(load_on) i(vsup)

* The run stops at the first point below 0.1 V after en falls at 37 us. A part that does not
* discharge runs on to 51 us past en's fall, long enough to time a discharge of up to 50 us.
stop when time > 37u when v(vout) < 0.1
tran 10n 88u uic

let supply = -i(vsup)
let vout = v(vout)
let en = v(en)
let load_on = v(load_on)
wrdata pd.txt supply vout en load_on
.endc

.end
