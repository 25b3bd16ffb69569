* divider with an element that ngspice cannot read

V1 top 0 1
R1 top tap 1k
R2 tap 0 3k
Q1 tap top

.control
set wr_singlescale
set wr_vecnames
op
let vtap = v(tap)
wrdata tap.txt vtap
.endc

.end
