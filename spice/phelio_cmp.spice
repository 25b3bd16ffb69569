* phelio_cmp: static preamplifier, StrongARM and SR latch, out high when inp > inn

* Junction areas are left to the kit's MOS, which compute them when as/ad are zero.

.subckt phelio_cmp vin vss clk en ibias inp inn out

* preamplifier tail, 4 uA mirrored from the EA bias diode
* The enable switch sits in the mirror's drain so that the mirror gate never leaves ibias,
* which also biases the EA tail. Turning the tail on pulls each input down by about 25 mV
* for some 50 ns behind 80 kOhm, well inside the sequencer's wait after test_en rises.
XMT tsw ibias vss vss sg13_lv_nmos w=4u l=2u ng=2
XMS tail en tsw vss sg13_lv_nmos w=2u l=0.13u

* input pair, 12 um2 each for an offset sigma near 1.5 mV, weak inversion
* Each input carries about 37 fF with en high and 22 fF with en low (tt, 2 fF wire included).
XM1 c1 inp tail vss sg13_lv_nmos w=12u l=1u ng=2
XM2 c2 inn tail vss sg13_lv_nmos w=12u l=1u ng=2

* cascodes with their gates on vin keep the StrongARM's kick off the input drains
XM3 pm vin c1 vss sg13_lv_nmos w=4u l=0.25u
XM4 pp vin c2 vss sg13_lv_nmos w=4u l=0.25u

* loads, about 115 kOhm, 0.25 V drop and a gain of 6.4 at typical (3.4 ff, 11 ss)
* A larger drop would leave the cascodes no room at ss with the input at 0.86 V.
XR1 vin pm vss rhigh w=1u l=80u
XR2 vin pp vss rhigh w=1u l=80u

* The capacitors hold the StrongARM's kick on these nodes to about 50 mV, so the
* cascodes stay in saturation and keep it off the inputs.
XCP pp vss cap_cmim w=12u l=12u
XCM pm vss cap_cmim w=12u l=12u

* clock gate, clk AND en
XMG1 ckb clk vin vin sg13_lv_pmos w=1u l=0.13u
XMG2 ckb en vin vin sg13_lv_pmos w=1u l=0.13u
XMG3 ckb en gx vss sg13_lv_nmos w=1u l=0.13u
XMG4 gx clk vss vss sg13_lv_nmos w=1u l=0.13u
XMG5 ck ckb vin vin sg13_lv_pmos w=2u l=0.13u
XMG6 ck ckb vss vss sg13_lv_nmos w=1u l=0.13u

* StrongARM, evaluates on ck high
* The long, narrow tail keeps the input pair integrating for a few ns before the latch
* takes over. With a 1u/1u tail the latch mismatch set the offset (3.8 mV sigma at ff).
XMA0 cs ck vss vss sg13_lv_nmos w=0.5u l=6u
XMA1 dp pp cs vss sg13_lv_nmos w=6u l=0.5u ng=2
XMA2 dn pm cs vss sg13_lv_nmos w=6u l=0.5u ng=2
XMA3 sp sn dp vss sg13_lv_nmos w=4u l=1u ng=2
XMA4 sn sp dn vss sg13_lv_nmos w=4u l=1u ng=2
XMA5 sp sn vin vin sg13_lv_pmos w=1u l=0.25u
XMA6 sn sp vin vin sg13_lv_pmos w=1u l=0.25u

* reset to vin on ck low
XMR1 sp ck vin vin sg13_lv_pmos w=1u l=0.13u
XMR2 sn ck vin vin sg13_lv_pmos w=1u l=0.13u
XMR3 dp ck vin vin sg13_lv_pmos w=1u l=0.13u
XMR4 dn ck vin vin sg13_lv_pmos w=1u l=0.13u

* buffers keep the latch's state-dependent load off the StrongARM
* Both are NAND gates, so sp and sn see the same load. The second input resets the latch
* (out low) while en is low.
XMB1 set sp vin vin sg13_lv_pmos w=1u l=0.13u
XMB2 set vin vin vin sg13_lv_pmos w=1u l=0.13u
XMB3 set sp bx1 vss sg13_lv_nmos w=1u l=0.13u
XMB4 bx1 vin vss vss sg13_lv_nmos w=1u l=0.13u
XMB5 rst sn vin vin sg13_lv_pmos w=1u l=0.13u
XMB6 rst en vin vin sg13_lv_pmos w=1u l=0.13u
XMB7 rst sn bx2 vss sg13_lv_nmos w=1u l=0.13u
XMB8 bx2 en vss vss sg13_lv_nmos w=1u l=0.13u

* NOR SR latch
XML1 q1 rst vin vin sg13_lv_pmos w=2u l=0.13u
XML2 q qb q1 vin sg13_lv_pmos w=2u l=0.13u
XML3 q rst vss vss sg13_lv_nmos w=0.5u l=0.13u
XML4 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u
XML5 q2 set vin vin sg13_lv_pmos w=2u l=0.13u
XML6 qb q q2 vin sg13_lv_pmos w=2u l=0.13u
XML7 qb set vss vss sg13_lv_nmos w=0.5u l=0.13u
XML8 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u

* output buffer, with a dummy on q to balance the latch
XMO1 out qb vin vin sg13_lv_pmos w=2u l=0.13u
XMO2 out qb vss vss sg13_lv_nmos w=1u l=0.13u
XMO3 qd q vin vin sg13_lv_pmos w=2u l=0.13u
XMO4 qd q vss vss sg13_lv_nmos w=1u l=0.13u

* wire loads
XCW1 inp vss cparasitic c=2f
XCW2 inn vss cparasitic c=2f
XCW3 pm vss cparasitic c=3f
XCW4 pp vss cparasitic c=3f
XCW5 ck vss cparasitic c=5f
XCW6 sp vss cparasitic c=2f
XCW7 sn vss cparasitic c=2f
XCW8 out vss cparasitic c=3f
XCW9 cs vss cparasitic c=2f
XCW10 dp vss cparasitic c=1f
XCW11 dn vss cparasitic c=1f
XCW12 gx vss cparasitic c=0.5f
XCW13 bx1 vss cparasitic c=0.5f
XCW14 bx2 vss cparasitic c=0.5f
XCW15 q1 vss cparasitic c=0.5f
XCW16 q2 vss cparasitic c=0.5f
XCW17 tail vss cparasitic c=2f

.ends phelio_cmp
