phelio self-test, sequencer co-simulated, no load on vout but the test load

.include ../spice/phelio.spice
.include lib/inputs.sp

.param en_start=0 en_drop=0

VSUP vsup 0 {vdd}
RSUP vsup vin 0.2

XDUT vin 0 en vout vref ibias clk vlo vhi test_en tl0 tl1 tl2 tl3 flag_lo flag_hi
+ msel0 msel1 atest phelio

* mux open
VOFF ctl_low 0 0
RMSEL0 ctl_low msel0 1k
RMSEL1 ctl_low msel1 1k

* power controller: en high throughout, or raised together with start (en_start), or dropped
* in the code-4 settling window of a run (en_drop)
VEN en_src 0 pwl(0 {vdd * (1 - en_start)} 1.1u {vdd * (1 - en_start)} 1.101u {vdd}
+ 31u {vdd} 31.001u {vdd * (1 - en_drop)})
REN en_src en 1k
CEN en 0 0.5p

* tester: reset released between clock edges, start high across one rising edge, or raised with en
* between clock edges
VRST rst_src 0 pwl(0 0 0.55u 0 0.551u {vdd})
VSTART start_src 0 pwl(0 0 1.1u 0 1.101u {vdd} 1.4u {vdd} 1.401u {vdd * en_start})

* sequencer, its flip-flops driving the macro through 2 kOhm
.model seq_logic d_cosim simulation="$ROOT/build/cosim/phelio_seq_cosim.so" delay=0.3n
.model seq_adc adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=50p fall_delay=50p
.model seq_dac dac_bridge out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n
ASEQIN [clk rst_src en start_src flag_lo flag_hi] [d_clk d_rst_n d_en d_start d_flag_lo d_flag_hi] seq_adc
ASEQ [d_clk d_rst_n d_en d_start d_flag_lo d_flag_hi] [d_test_en d_tl3 d_tl2 d_tl1 d_tl0 d_done d_pass] seq_logic
ASEQOUT [d_test_en d_tl3 d_tl2 d_tl1 d_tl0 d_done d_pass] [test_en_drv tl3_drv tl2_drv tl1_drv tl0_drv done pass] seq_dac
RTEST test_en_drv test_en 2k
RTL0 tl0_drv tl0 2k
RTL1 tl1_drv tl1 2k
RTL2 tl2_drv tl2 2k
RTL3 tl3_drv tl3 2k

* flip-flop inputs on the flags
CFLAGLO flag_lo 0 5f
CFLAGHI flag_hi 0 5f

* Run length. The hold-off puts test_en at about 20.9 us and done 132 clocks later, near 47.3 us.
* Only the good-part run watches vout for 5 us after done, and a dropped en ends the run early.
.param tstop={en_drop ? 33u : (en_start ? 49u : (dvref == 0 ? 53u : 48.5u))}
.csparam tstop={tstop}

.control
set wr_singlescale
set wr_vecnames
save v(vin) v(en) v(start_src) v(test_en) v(done) v(pass) v(xdut.fb) v(vout)

* XSPICE forces trtol=1, and 7 is ngspice's own default. Only the truncation error is loosened
* here, with a 10 ns largest step. A looser reltol or a 20 ns step lost the time step in some run
* once the comparators were clocked (design notes, Self-test run time).
set xtrtol=7
tran 2n $&tstop 0 10n
let supply = v(vin)
let power = v(en)
let begin = v(start_src)
let enable = v(test_en)
let finished = v(done)
let result = v(pass)
let feedback = v(xdut.fb)
let output = v(vout)
linearize supply power begin enable finished result feedback output
wrdata selftest.txt supply power begin enable finished result feedback output
.endc

.end
