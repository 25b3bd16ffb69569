* Bench inputs of the phelio macro: reference, bias, clock and window levels

.param dvref=0

* reference buffer output and pin
VREFSRC vref_src 0 {0.8 + dvref}
RREF vref_src vref 1k
CREF vref 0 2p

* 10 uA bias from a bench mirror with 10 MOhm output resistance
IBIAS 0 ibias 10u
RBIAS ibias 0 10meg
CBIAS ibias 0 1p

* 5 MHz clock, 1 ns edges, 50 Ohm driver
VCLK clk_src 0 pulse(0 {vdd} 50n 1n 1n 99n 200n)
RCLK clk_src clk 50
CCLK clk 0 0.5p

* window levels through the pad
VLO vlo_src 0 0.76
RLO vlo_src vlo 1k
CLO vlo 0 2p
VHI vhi_src 0 0.84
RHI vhi_src vhi 1k
CHI vhi 0 2p

* atest pin: ESD pair on the pad ring supply and 20 pF of tester
VPADRING pad_ring 0 {vdd}
XESDN pad_ring atest_pad 0 diodevss_2kv
XESDP pad_ring atest_pad 0 diodevdd_2kv
RPAD atest atest_pad 10
CTESTER atest_pad 0 20p
* The released tester channel is 10 MOhm. With 100 MOhm or more the pad floats on
* diode leakage and the operating point failed for some mismatch samples at
* ss, -40 C, so the pad also gets a start value.
RTESTER atest_pad 0 10meg
.nodeset v(atest_pad)=0
