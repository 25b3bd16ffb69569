phelio test mux selections at 1 mA with the atest pin precharged to 0 V or 1.0 V

.include ../spice/phelio.spice
.include lib/inputs.sp
.include lib/enable.sp
.include lib/source_stepping.sp

* codes applied at 5, 20 and 35 us; a direct selection keeps its first code
.param code1=1 code2=1 code3=1 precharge=0 edge=2n

VSUP vsup 0 {vdd}
RSUP vsup vin 0.2

XDUT vin 0 en vout vref ibias clk vlo vhi test_en tl0 tl1 tl2 tl3 flag_lo flag_hi
+ msel0 msel1 atest phelio

RLOAD vout 0 1k
CLOAD vout 0 2p

* test off
VOFF ctl_low 0 0
RTEST ctl_low test_en 1k
RTL0 ctl_low tl0 1k
RTL1 ctl_low tl1 1k
RTL2 ctl_low tl2 1k
RTL3 ctl_low tl3 1k
CFLAGLO flag_lo 0 5f
CFLAGHI flag_hi 0 5f

* tester drives msel through 1 kOhm
.param lsb1={code1 - 2 * floor(code1 / 2)} lsb2={code2 - 2 * floor(code2 / 2)}
.param lsb3={code3 - 2 * floor(code3 / 2)}
VMSEL0 msel0_src 0 pwl(0 0 5u 0 {5u + edge} {vdd * lsb1} 20u {vdd * lsb1}
+ {20u + edge} {vdd * lsb2} 35u {vdd * lsb2} {35u + edge} {vdd * lsb3})
VMSEL1 msel1_src 0 pwl(0 0 5u 0 {5u + edge} {vdd * floor(code1 / 2)} 20u {vdd * floor(code1 / 2)}
+ {20u + edge} {vdd * floor(code2 / 2)} 35u {vdd * floor(code2 / 2)} {35u + edge} {vdd * floor(code3 / 2)})
RMSEL0 msel0_src msel0 1k
RMSEL1 msel1_src msel1 1k

* tester channel holds the pad at the precharge level through 50 Ohm, then lets go at 2 us
* The released channel is 1 GOhm rather than an open circuit. With nothing else on it the pad
* floats on junction leakage, and ngspice loses the time step at clock edges (ss, pad at 1.0 V).
VPRE precharge_src 0 {precharge}
VHOLD hold 0 pwl(0 1 2u 1 {2u + edge} 0)
SPRE precharge_src atest_pad hold 0 tester_channel
.model tester_channel sw vt=0.5 vh=0 ron=50 roff=1e9

* step control
* Each reset reads the netlist again and drops options set in .control, so this is a card. The
* clock's edges set most time points, and reltol=3e-3 with a 100 ns largest step holds every
* figure within 0.04 mV of 20 ns steps at reltol=1e-4 (mux bench, three corners).
.option reltol=3e-3
.save v(vout) v(msel0) v(msel1)

.control
set wr_singlescale
set wr_vecnames

* fb, then gate, each from 00 with the pin at 0 V and at 1.0 V
* vout peaks 1.2 to 3.4 us after fb is selected and within 0.4 us of gate (three corners).
alterparam code1=2
alterparam code2=2
alterparam code3=2
alterparam precharge=0
reset
tran 20n 10u 0 100n
wrdata mux_fb_low.txt v(vout) v(msel0) v(msel1)

alterparam precharge=1.0
reset
tran 20n 10u 0 100n
wrdata mux_fb_high.txt v(vout) v(msel0) v(msel1)

alterparam code1=3
alterparam code2=3
alterparam code3=3
alterparam precharge=0
reset
tran 20n 7u 0 100n
wrdata mux_gate_low.txt v(vout) v(msel0) v(msel1)

alterparam precharge=1.0
reset
tran 20n 7u 0 100n
wrdata mux_gate_high.txt v(vout) v(msel0) v(msel1)

* stepped 01, 11, 10
* vout selected from 00 is read from these records up to the second code, so it has no run of
* its own. After the last code vout peaks within 1.2 us (ff) or drifts slowly (tt, ss).
alterparam code1=1
alterparam code2=3
alterparam code3=2
alterparam precharge=0
reset
tran 20n 38u 0 100n
wrdata mux_stepped_low.txt v(vout) v(msel0) v(msel1)

alterparam precharge=1.0
reset
tran 20n 38u 0 100n
wrdata mux_stepped_high.txt v(vout) v(msel0) v(msel1)
.endc

.end
