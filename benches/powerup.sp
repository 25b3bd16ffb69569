phelio power-up, vin ramped from 0 in 10 us into a 1 mA load

.include ../spice/phelio.spice
.include lib/inputs.sp
.include lib/controls_off.sp

VSUP vsup 0 pwl(0 0 1u 0 11u {vdd})
RSUP vsup vin 0.2

* en tied to the rail, as in a system that never gates the regulator
REN vsup en 1k
CEN en 0 0.5p

XDUT vin 0 en vout vref ibias clk vlo vhi test_en tl0 tl1 tl2 tl3 flag_lo flag_hi
+ msel0 msel1 atest phelio

* 1 mA at 1.000 V
RLOAD vout 0 1k
CLOAD vout 0 2p

* By 24 us vout is within 3 uV of its value at 60 us (a 60 us record at the three corners), so
* the record ends at 30 us. The ramp and the overshoot take microseconds, so the largest step is
* 50 ns. With that and reltol=1e-3 the figures moved by 0.08 mV or less (powerup bench at the
* three corners).
.control
set wr_singlescale
set wr_vecnames
option reltol=1e-3
save vin vout
tran 10n 30u 0 50n uic
linearize vin vout
wrdata powerup.txt vin vout
.endc

.end
