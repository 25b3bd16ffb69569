phelio test load stepped through the self-test's codes, up and down, with vout held by a stiff source

.param vload=1.0

VSUP vin 0 {vdd}

* vout held through a small source resistance
VLOAD vload_src 0 {vload}
RLOAD vload_src vout 10

* EA bias diode with its 10 uA and the EA tail as the mirrored current we watch
IBIAS vin ibias 10u
XMB ibias ibias 0 0 sg13_lv_nmos w=10u l=2u ng=5
XMT tail ibias 0 0 sg13_lv_nmos w=4u l=2u ng=2
VTAIL tail_src 0 0.35
RTAIL tail_src tail 100

* codes 0, 1, 2, 4, 8, 15, 8, 4, 2, 1, 0 as the sequencer steps them, changing at 10 us and
* every 8 us after. The sequencer holds a code for 1.6 to 4 us; we hold each for 8 us so that
* the slow switch gates have settled before a code's current is read.
.param edge=0.3n
VTL0 tl0_src 0 pwl(0 0 10u 0 {10u+edge} {vdd} 18u {vdd} {18u+edge} 0
+ 42u 0 {42u+edge} {vdd} 50u {vdd} {50u+edge} 0
+ 74u 0 {74u+edge} {vdd} 82u {vdd} {82u+edge} 0)
VTL1 tl1_src 0 pwl(0 0 18u 0 {18u+edge} {vdd} 26u {vdd} {26u+edge} 0
+ 42u 0 {42u+edge} {vdd} 50u {vdd} {50u+edge} 0
+ 66u 0 {66u+edge} {vdd} 74u {vdd} {74u+edge} 0)
VTL2 tl2_src 0 pwl(0 0 26u 0 {26u+edge} {vdd} 34u {vdd} {34u+edge} 0
+ 42u 0 {42u+edge} {vdd} 50u {vdd} {50u+edge} 0
+ 58u 0 {58u+edge} {vdd} 66u {vdd} {66u+edge} 0)
VTL3 tl3_src 0 pwl(0 0 34u 0 {34u+edge} {vdd} 58u {vdd} {58u+edge} 0)

* sequencer flip-flops through their 2 kOhm drivers
RTL0 tl0_src tl0 2k
RTL1 tl1_src tl1 2k
RTL2 tl2_src tl2 2k
RTL3 tl3_src tl3 2k

* bleed drain on its own source, so that iload holds the codes alone
VBLEED bleed 0 {vload}

XDUT vout 0 ibias tl0 tl1 tl2 tl3 bleed phelio_tload

.control
set wr_singlescale
set wr_vecnames

* The switch gates move in 0.5 to 2 us and the inverters' edges are breakpoints, so a 20 ns
* largest step gives the same currents and peaks as 5 ns (tload bench, three corners and vout
* levels).
tran 5n 90u 0 20n
let iload = -i(vload)
let itail = -i(vtail)
let bias = v(xdut.bias)
let tl0 = v(tl0)
let tl1 = v(tl1)
let tl2 = v(tl2)
let tl3 = v(tl3)
wrdata tload.txt tl0 tl1 tl2 tl3 iload itail bias
let i_bleed_ua = -1e6 * mean(i(vbleed))
print i_bleed_ua
.endc

.end
