* Test controls from the tester's drivers: test off, mux set by msel (0 open)

.param msel=0

VOFF ctl_low 0 0
RTEST ctl_low test_en 1k
RTL0 ctl_low tl0 1k
RTL1 ctl_low tl1 1k
RTL2 ctl_low tl2 1k
RTL3 ctl_low tl3 1k
VMSEL0 msel0_src 0 {vdd * (msel - 2 * floor(msel / 2))}
VMSEL1 msel1_src 0 {vdd * floor(msel / 2)}
RMSEL0 msel0_src msel0 1k
RMSEL1 msel1_src msel1 1k

* flag inputs of the sequencer
CFLAGLO flag_lo 0 5f
CFLAGHI flag_hi 0 5f
