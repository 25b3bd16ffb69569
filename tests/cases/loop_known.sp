two-pole loop with known gain, wired as the loop bench probes phelio

* forward side 100k || 1p, amplifier -1000 with poles at 1 kHz and 1 MHz, 10k out
VINJ fb_ea fb dc 0 ac 1
IINJ 0 fb dc 0 ac 0
RIN fb_ea 0 100k
CIN fb_ea 0 1p
EAMP a1 0 fb_ea 0 -1000
R1 a1 a2 1k
C1 a2 0 159.15494n
EBUF a3 0 a2 0 1
R2 a3 a4 1k
C2 a4 0 159.15494p
EOUT a5 0 a4 0 1
ROUT a5 fb 10k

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
