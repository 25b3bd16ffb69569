Design notes
============

Each design failure met while building Phelio, with its cause and the fix that went in. Every
figure here is from the schematic unless it says that it comes from the drawn core's extracted
netlist or its layout, and each names its run. A hand run is ngspice on the netlists
of spice/ at the sign-off corners, either the core alone with an ideal 50 pF and current load or
one block alone. A bench run is `signoff sim signoff/phelio.toml BENCH`. The CI run is
`signoff run signoff/phelio.toml` as .ci/run calls it.

Error amplifier gain and systematic offset
------------------------------------------

The first EA had a plain NMOS mirror from the d6 diode to the output. It gave 35 dB of DC gain
and put vout 10 mV high at typical and 20 mV high at ff, 105 C (hand DC runs of the core at
1 mA). The cause is the NMOS output resistance at 4 uA, about 0.6 MOhm at l=2u and barely better
at l=8u, together with the 0.4 V difference between the diode's drain and the output. The
mirror became a wide-swing cascode (M7, M7C, M8, M8C), which raised the gain to about 50 dB at
typical (hand DC sweep of the core) and made the two bottom devices see the same drain voltage.

Cascode bias that did not track
-------------------------------

The cascode gate was first taken from a long (l=10u) diode at 1 uA. Its voltage stayed near
0.56 V at every corner, while the mirror's gate fell to 0.2 V at ff, 105 C, so M7C dropped into
triode and the two mirror halves saw 0.19 V and 0.40 V. vout was still 8 mV high there (hand DC
runs of the core). The bias became a diode of the cascodes' own density below 200 kOhm of rhigh
at 1 uA, and M7 and M8 moved to moderate inversion (w=2u l=4u) so that their gate leaves the
cascodes room at every corner. The next section changes that bias once more.

Supply rejection at ff, 105 C
-----------------------------

The first CI run gave 40.9 dB of rejection at 1 kHz at ff, 105 C with
vin at 1.2 V, barely over the specification's 40 dB. Above the dominant pole Cm holds the gate
to vout while vin moves, so the drain conductance of the EA's PMOS output mirror turns supply
ripple into a current at the gate, which the loop must null as if it were an input error. A
longer or wider pass device did not help (41.4 dB at 450 um, l=0.3u, with 5 degrees less
margin, hand AC runs of the core). The PMOS loads and mirrors became a wide-swing cascode like the NMOS side, and both
cascode biases now add a diode of lower density to their resistor, so that the drain drop of
the mirror grows with temperature as its saturation voltage does. The EA's gain at ff, 105 C,
1.2 V rose from 46 to 50 dB (hand AC runs of the core) and the rejection to 48.4 dB (CI run). At
ff, 105 C, 1.32 V and 0.1 mA the gate must rise to within 0.26 V of vin, where the PMOS cascode
leaves saturation, and vout there is 2.6 mV high (load bench in the CI run).

Operating points at ss, -40 C
-----------------------------

After the cascodes went in, one of 40 mismatch samples of the load bench at ss, -40 C failed
its operating point (load bench runs with 40 seeds, and the CI run for iq and step), a different sample each time the netlist changed. ngspice reported the
atest pad's ESD diode, whose node hung on 1 GOhm and diode leakage only. The bench's released
tester channel is now 10 MOhm and the pad gets a start value (.nodeset). A start value on vout
as well made the iq and step transients stop with "timestep too small" at the divider, so it
was taken out again.

A second fault showed in the same runs. For some seeds vout jumped between levels 2 to 6 mV
apart from one load point to the next while fb stayed put. The open test mux leaves ten 1 MOhm
pieces behind fb whose far end sees only the off transmission gate, about 1e-16 S at -40 C, and
the solver settled with tens of nA of false current through that string. Moving the gates to
the node end cured the DC runs but put the string's charge on fb at each selection (30 mV at
vout in the mux bench at ss), so the mux stayed as drawn and every run now has rshunt=1e12 in
its options. That is 1 TOhm from each node to ground, below any junction's leakage, and 120 of
120 samples give smooth load curves (load bench runs with 40 seeds at each corner, and the CI
run).

Pass device leakage
-------------------

A 500 um pass device carries 20 mA at 110 mV with the gate at 0.15 V, far more than needed, and
leaks 90 uA at a source-gate voltage of 0.2 V at ff, 105 C, 1.32 V (hand runs of the device
alone). That would leave the EA no
room to regulate a 0.1 mA load. The device is 200 um at l=0.13u, which leaks about 36 uA there
and still gives 34 mV of dropout at 2 mA at typical (dropout bench run at tt).

Test load ratio over corners
----------------------------

Sinks at l=2u with 5 um fingers gave 31 % more current than their w/l ratio to the bias diode
predicts, and sinks at l=0.5u to 1u with narrow fingers swung by 17 to 30 % over the corners.
Narrow-width and channel-length effects differ between the sinks and the diode's 2 um fingers
(tload bench runs).
The sinks are now l=1u with wide fingers (19.5 um at first, 20.15 um since the next section but
one), whose loss of current when hot cancels the rise of their drain voltage at the fast corner,
and the ratio holds within 1 % (tload bench, three corners).

Test load LSB below 0.125 mA
----------------------------

With 19.5 um fingers a unit drew 116 uA at typical (code 1 at 0.1161 mA with vout at 1.0 V,
tload bench at tt), 7 % under the specification's LSB of 0.125 mA, and 0.112 to 0.118 mA over
the corners. Fingers of 20.65 um at the same length centred it, with code 1 at 0.1247 to
0.1251 mA at the three corners (tload bench runs). The crossings run then found code 15 at
2.040 mA at ff, 1.32 V, -40 C with vout at 1.05 V, and code 1 7 % above typical there (tload
bench at that crossing). The wide fingers that cancel the ratio's drift when hot add current
when cold, so no LSB above about 0.1226 mA at typical keeps code 15 under 2 mA at that crossing.

The fingers are now 20.15 um. Code 1 draws 0.1212 mA at typical with vout at 1.0 V, 3 % under
0.125 mA, and 0.1176 to 0.1235 mA over the three corners and vout from 0.95 to 1.05 V. Code 15
stays at 1.841 mA or less at the three corners and at 1.974 mA or less at ff, -40 C (tload
bench runs at the three corners, with the rows' own temperature). The own rows tload_lsb_typ
(0.119 to 0.131 mA at typical) and tload_code15_ff_cold keep both cases.

The kick capacitors kept their size. Scaled up with the 20.65 um sinks they over-cancelled when
cold and left the tail 0.128 % off at ss, -40 C, against 0.086 % with the old values (tload
bench runs, without the bleed of the section on zero load). With the bleed's gate on the same
node and the final sinks the worst is 0.102 % (ss, -40 C, vout at 1.05 V, tload bench).

Test load top code above 2 mA
-----------------------------

With the drain switches' gates at vin, code 15 reached 1.944 mA at ff, -40 C, 1.32 V (a tload
bench run at that crossing), because the
switch set the sink drains from vin and DIBL added to the wide fingers' extra current when cold.
The switch gates are now driven from vout through the bit inverters, so the switches act as
cascodes referred to vout and the load no longer depends on the supply.

Test load kick on the bias line
-------------------------------

Turning on code 15 lifted the sink gates by 36 to 56 mV through the sinks' channel charge, so
the load briefly reached 2.8 mA, and it left 0.5 to 1.1 % on the EA tail 1 us later (hand
transient runs of the test load). Each bit's
inverse now drives 19 fF of MIM per unit onto the filtered bias node to take that charge back,
behind a 28 kOhm filter. The tail moves by 0.11 % or less 1 us after an edge (tload bench in
the CI run).

Mux resistor capacitance on fb
------------------------------

A single 10 MOhm rhigh piece put 160 fF on fb, because the kit's model puts half of a
resistor's capacitance at each end. The resistor is ten 1 MOhm pieces in series, which leaves
36 fF on fb at 2 MHz (hand AC runs of the mux alone, tt).

Mux leakage onto fb
-------------------

One minimum NMOS in the fb transmission gate leaked 0.87 nA at ff, 105 C with the pin at 0 V.
In this kit longer lv NMOS leak more, so a stack of two minimum devices is used, which gives
0.31 nA (hand DC runs of the mux alone).

Mux break-before-make delay
---------------------------

The first delay of the enable's turn-on was only 3 ns. A weaker PMOS (0.15u/20u) and a larger
MOS capacitor give 16 to 35 ns of turn-on against about 1 ns of turn-off (hand transient runs of
the mux alone at the three corners).

Comparator hysteresis
---------------------

The first comparator showed 5.5 mV of hysteresis either way (cmp bench runs). Its SR latch, built from NAND gates
on the StrongARM outputs, loaded the two outputs differently depending on its state, which
favoured the previous decision. Matched NAND buffers now sit between the StrongARM and a NOR
latch, and the hysteresis is 1 mV, the bench's step (cmp bench runs at the three corners).

Comparator latch with en low
----------------------------

With en low the latch's operating point stayed metastable (out at 0.18 V and about 70 uA of
shoot-through, cmp bench runs), and out was undefined while the comparator was off. en now resets the latch, so
out is low and the comparator draws leakage only (1.1 nA at typical, 78 nA at ff, 105 C, cmp
bench runs).

Comparator kickback through the cascodes
----------------------------------------

With nothing on the preamplifier outputs, the StrongARM kicked them by 0.24 V, which pushed the
preamplifier's cascodes out of saturation and moved fb by 2 mV (cmp bench runs). A cap_cmim on each preamplifier
output holds the kick to about 50 mV, and fb moves by 0.14 to 0.19 mV (cmp bench in the CI
run).

Comparator offset
-----------------

With a strong StrongARM tail the offset sigma over 10 seeds was 2.8 mV at typical and 5.7 mV at
ff, 105 C (cmp bench runs with 10 seeds). Varying the mismatch of groups of devices showed that the latch NMOS set it, because
the StrongARM's input pair acted only as a switch. The StrongARM tail is now weak (0.5u/6u), so
its input pair amplifies before the latch takes over, and the preamplifier pair grew from 8 to
12 um2. The sigma is 1.8 mV (low comparator) and 1.0 mV (high comparator) at typical (CI run),
and at most 2.0 mV at ff (cmp bench run with 10 seeds).

Zero load and the end of the self-test
--------------------------------------

The output pole follows the pass device's gm, so below the load range it falls under the loop's
unity-gain frequency. The margin with nothing on vout but the divider's 2 uA was negative at ss,
-40 C and at typical (loop bench runs with iload from 0 to 50 uA, before the bleed below):

============== ================== ================= ==================
external load  ss, 1.14 V, -40 C  tt, 1.20 V, 27 C  ff, 1.32 V, 105 C
============== ================== ================= ==================
0              -17.0 deg          -10.5 deg         53.6 deg
10 uA          22.7 deg           20.7 deg          27.6 deg
20 uA          35.6 deg           33.0 deg          33.0 deg
50 uA          53.0 deg           50.5 deg          46.8 deg
============== ================== ================= ==================

The 53.6 deg at ff, 105 C and zero load comes with a DC loop gain of only 30 dB (47 dB at 10 uA).
We did not look further into that point, because the bleed below lifts the gain there to 51 dB.

The tester leaves the part at zero load, and the self-test ends there by dropping code 15 at
once. We ran the selftest bench past done (`--at tstop=64u` at ss, -40 C and `--at tstop=44u` at
tt, which only lengthen the run), with the LSB at 0.125 mA. At ss, -40 C vout jumped to 1.177 V
and never settled again. From 9 us after done to the end of the run, 43 us after done, it ran in
a steady sawtooth between 947 and 1053 mV with a period of 4.3 us (0.23 MHz), every cycle the
same. On each peak the pass device turns off and only the divider drains the 50 pF, at about
25 mV/us, until the loop comes back with a burst that overshoots. At typical the same limit
cycle ran between 967 and 1031 mV at 0.41 MHz, after a first peak of 1.214 V. This is a
sustained oscillation, not ringing.

The fix is a bleed in phelio_tload, an NMOS of six fingers at l=2u on the sinks' filtered bias,
so it stays out of the drawn core and tracks ibias. It draws 16.3 to 16.8 uA from vout at all
times over the corners and vout from 0.95 to 1.05 V (tload bench at the three corners), which
with the divider puts about 18 uA on the output at zero external load. The loop bench at
iload=0 now gives 32.7 deg at ss, -40 C, 30.1 deg at typical and 31.5 deg at ff, 105 C, and at
0.1 mA the margin rose to 65.2, 63.4 and 59.5 deg. The bleed was sized by quiescent current,
which it enters in full. The iq bench at typical gives 34.6 uA against 18.2 uA before, which
leaves 5.4 uA under the specification's 40 uA, and we want at least 5 uA of room there. A 15 uA
bleed gave 28.4 deg at typical (loop bench, iload=0), so about 30 deg is what the room buys.

The bleed costs none of the other rows we ran. Undershoot is 38.2 mV at worst (ff), dropout
36.7 mV (ss) and rejection at 1 kHz 48.3 dB (ff, 1.2 V), all at the three corners (step,
dropout and psrr bench runs), and the self-test passes at typical and at ss, -40 C and fails
there with vref moved by 60 mV either way (selftest bench runs).

After done the part now settles. At typical vout peaks at 1.181 V, swings down to 0.901 V 1 us
after done, then rings at about 1.7 MHz, each cycle about a fifth of the one before, and stays
within 1 mV of its final value from 2.3 us after done (selftest bench at tt with tstop=44u). At
ss, -40 C, with the LSB at 0.125 mA, the figures were 1.138 V, 0.883 V, about 1.9 MHz and 2.0 us.
Both overshoots fall outside every judged window, since done is already high.

The bleed's drain is its own port (bleed), which the macro ties to vout. The tload bench feeds
it from a source of its own at vload and prints its current as i_bleed_ua, so i_off_ua and the
code currents hold the sinks alone.

Opening step of the self-test
-----------------------------

The sequencer raises test_en with tl already at 1, so the load steps from the divider's 2 uA to
one LSB through the 2 kOhm driver's edge. At that point the pass device carries almost nothing
and the loop is at its slowest, so vout sags until the EA has pulled the gate down. Without the
bleed fb fell to 0.7065 V at typical, 117 mV low at vout, and vout stayed more than 10 mV low
for 218 ns (selftest bench at tt, with the LSB at 0.125 mA). The dip ends within the first
settle window of 3.2 us, at a load below the specified range, so nothing is judged there.

The bleed softens it, since the pass device already carries 18 uA. At typical the dip is now
66 mV and lasts 154 ns (selftest bench at tt). At ss, -40 C it was 57 mV with the bleed against
100 mV without, both with the LSB at 0.125 mA (selftest bench runs at ss).

Drawn core
----------

The core (EA, pass device, Miller capacitor, divider and current limit) is drawn by
layout/phelio_core.tcl and one script a block beside it, from the kit's Magic generators. The
divider sits at the left, the EA beside it, the Miller capacitor at the right, and the pass device
above the EA's right half with its vout strap facing down onto a 6 um Metal3 bus. The EA's input
pair is split into single-finger units over two rows (ABBA over BAAB) with dummies at the row ends,
and each mirror pair is interdigitated the same way. The divider's five rhigh units stand side by
side with a dummy at each end, the top unit in the middle, and the feed-forward MIM beside them. The
Miller capacitor is nine 21 x 21 um units, because Magic's generator draws no MIM over 30 um a side.
The schematic lists the same nine units, which add 0.3 % of perimeter capacitance (5.984 pF against
5.964 pF, hand ngspice AC runs of the two schematic forms at typical). The drawn core is 18400 um2
(area reported by `signoff run signoff/phelio_core.toml` in the CI run).

The divider's top is taken from the vout pin on a wire of its own, so the bus between the pass
device and the pin is inside the loop and costs no accuracy. It does add to the dropout. The
layout scripts compute the resistance from the drawn geometry (printed by `make layout`) with
the worst-case sheet and via
resistance of the SG13G2 Process Specification (sections 2.13 and 2.14): 0.27 Ohm in each of the
pass device's vin and vout straps, most of it in the via2 columns, 0.88 Ohm along the vout bus
and 0.02 Ohm in the vin bus, 2.9 mV at 2 mA in all. The benches use capacitance extraction, so
this is carried by hand. The CI run's worst dropout on the extracted core is 36.7 mV (ss,
-40 C), so the budget with the wiring is 39.6 mV against the specification's 120 mV. On the
extracted core, a dropout bench run at typical with resistance extraction as well gave 36.0 mV
against 33.8 mV with capacitance only (signoff sim on a scratch copy of the configuration with
parasitics "rc"). With resistance extraction the selftest bench at typical had not finished
after 11 minutes, against 5.5 minutes with capacitance only, so CI stays with capacitance
extraction.

Layout failures met on the way:

- The divider's LVS found no rhigh at all. Magic writes rhigh without EXTBlock and nSD, and
  signoff's extraction then sees bare poly. layout/rhigh_marks.py adds both layers to every
  rhigh cell in the GDS, as the kit's own PCell draws them (signoff run --only drc,lvs on the
  divider alone, with and without the marks).
- The marks need rhigh drawn with guard 0. With the generator's guard ring, the only pSD in the
  cell was the ring's, so the body got no marks. The EA's p-tap ring stands in for the guard.
- After a Magic `drc check` in the same session, the rhigh cells were written without their pSD,
  so the GDS is written before any DRC in Magic.

The current limit is drawn by layout/phelio_ilim.tcl in a 55.8 x 16 um strip right of the pass
device and over the Miller capacitor's corner, so the core keeps its outline. The sense finger
stands against the pass device's right end in a guard ring of its own, with the same finger
direction and its active level with the pass device's fingers. Its source is on the pass
device's vin strap and its gate on the pass device's upper gate row. The servo takes vout from
the right end of the pass device's vout strap on a wire of its own, so the bus current never
reaches the sense. One PMOS row under a vin rail holds the clamp (XMD among eight XMO units) and
the servo pair, a single common-centroid row of 1 um units. Below it stand the sense mirror (ABBA
in 1 um units with XMCT in the middle), the two bias copies, and the reference, whose 1 um diode
stands among XMR's five 5 um fingers, 0.6 of a unit off their centre. Matched rows have a dummy
at each end as in the EA. The extracted core has 166 transistors, against 123 before, and the
limit's vss riser is about 18 Ohm of Metal2 by hand count, under 1 mV at its tens of uA. With the
schematic's fingers as drawn, the onset at ss is 4.08 mA on the schematic and on the extracted
core alike, where the schematic's earlier wider fingers gave 4.28 mA (short bench at ss, signoff
sim of both views).

Layout failures met while drawing the limit:

- The sense finger was first drawn with a gate contact row at one end only. The generator's guard
  ring then cut pSD to 0.22 um past the gate's other end, which the kit's deck flags as pSD.i. It
  now has contact rows at both ends like the pass device, and its drain steps past the lower gate
  pad.
- That lower gate pad joins no wire, so it failed the minimum Metal2 area (M2.d, 0.144 um2). It is
  widened along the ring.
- Moving the ring's via stack up to clear the pad first shorted vin to the gate through the gate
  wire above it (LVS). The stack now ends 0.21 um below that wire.

Behavioural model
-----------------

model/phelio_ldo.va takes every parameter from held-node simulations of the extracted core at
the corner in hand (model/characterise.tcl, the model bench). Four versions were run at typical
before it settled, each through ``signoff sim signoff/phelio.toml model`` against the extracted
core with the output capacitor in the same surroundings.

- The first version put the dropout 3 mV high (36.8 mV against 33.8 mV). Its pass device lost 5
  to 8 % of current in triode, and its output-swing limit was taken from a sweep at full
  overdrive. Channel-length modulation now acts only beyond vdsat, and the swing limit is taken
  where the EA balances at a small overdrive, which is where the loop leaves the gate in
  dropout.
- Supply feed-through and output conductance that followed the gate level linearly let ngspice
  settle on an operating point with the gate at about 550 kV, and the loop gain never crossed
  0 dB. The feed-through is now bounded by tanh of the gate's excursion, and the output
  conductance is an exponential of it.
- The swing limit's own conductance was first counted twice, once in the limit and once in the
  fitted output conductance, which put the model 0.4 mV off the transistors at ff, 105 C. It is
  now taken off before the fit.
- With an ideal current sink on vout and the pass device off, vout below ground is also a DC
  solution. At ss, -40 C a hand deck of the extracted core at 2 mA from 1.32 V settled with vout at
  -7.3 V, so every load deck of the model bench starts from vout at 1 V (.nodeset).

In the CI run the model follows the extracted core within 1.5 uV over 0.1 to 2 mA at typical
(model bench), and its
phase margin, dropout and rejection lie within 0.7 degrees, 1 mV and 0.4 dB of hand decks of the
extracted core in the model's surroundings at all three corners. Those hand decks were not
kept. The model bench leaves out the test load and its 16 uA bleed, the comparators, the mux and
the wiring between blocks, so at typical the model's phase margin is about 1 degree under the
loop bench's at 0.1 mA and 2 degrees over it at 2 mA (both in the CI run, the loop bench on the
extracted core).

Sequencer
---------

The sequencer's testbench in Icarus (tb/) found no fault in phelio_seq. Two tool matters came up
on the way. Icarus 13 gives $isunknown of a concatenation as 1 even when every bit is known, so
the testbench takes the reduction XOR and compares it with 1'bx. vvp exits 0 when a testbench is
stopped by its watchdog or by an early $finish, so `make logic-bench` accepts a run only when its
log ends with the testbench's own end line.

The flow bench's worst setup slack is the 10 ns bound on the asynchronous rst_n, not a clocked
path. Before en was added, the worst clocked path (start to tl[0]) had 97.9 ns of slack in the
flow's final report of the CI run, and the flow's repair after the clock tree added one hold
buffer, on the path from start into start_seen (4_1_cts.log of a `make flow-bench` run at the
same flow setup). With en, its synchroniser and the hold-off counter the worst clocked path is
start to count[4], with 97.64 ns of slack (the flow's final report in the CI run at f089f77), and
the repair adds a second hold buffer, between the synchroniser's two flops (4_1_cts.log of a
`make flow-bench` run). en is bounded from its pin like rst_n, and its bound has 9.69 ns of slack
at the slow corner (flow bench run).

The first draft of the new testbench cases had two faults of its own, both found before any
result was taken. A check of the count of cut runs read the counter before the monitor had
sampled the clock that cut the run, and the reset test set en unknown together with the flags,
which ended its run after 3 clocks, before any flag was judged. The check now waits a clock, and
en goes unknown only at the reset itself. Mutants of the RTL on scratch copies (a hold-off of 90
or 101 clocks, a one-flop synchroniser, ramp steps of 7 clocks, pass kept on a cut run, a
dropped waiting start, judging in the ramp-down, and power-down taken on en high rather than on
the else branch, which an unknown en then passed) each made the testbench fail.

Power-down
----------

phelio_pd holds everything that en does, so the drawn core is untouched. en passes a 1 MOhm
rhigh and a 0.34 pF MIM to a Schmitt trigger and two buffers at l=0.5u. Those drive a 4u/0.5u
bias shunt on ibias, a 10u/0.25u PMOS that pulls the pass gate to vin and a 4u/4u NMOS that
discharges vout, all on while en is low. A 0.15u/40u NMOS with its gate on vin pulls an open en
pin low, so a floating en powers the regulator down (0.6 uA from the driver while en is high).

The first cut had a minimum-length shunt, a 1u/0.5u pull-up, and its filter capacitor to vin.
vout rose to 315 mV while vin ramped with en low (pd bench at tt). Below about 0.55 V on its
gate the minimum-length shunt could not take the bias from the diode (with 0.45 V on the gate at
ss, -40 C a 10 um shunt sinks 0.92 uA at l=0.13u and 33 uA at l=0.5u, hand DC runs of the
device alone), so the EA kept its bias during the ramp and pulled the pass gate down while the
weak pull-up lagged. Larger switches alone still left 48 to 140 mV (hand runs of the macro).
Those runs had the process and temperature of each corner but ramped vin to 1.2 V every time,
because a parameter line left in the hand deck overrode the supply. They showed the second
cause all the same. The filter capacitor to vin lifted the filtered node with the rail, the
Schmitt output came up high, and its hysteresis held it there until vin reached about 0.5 V at
ss, so the pull-up stayed off. The pin now drives the filter directly with the capacitor to
vss, so the filtered node starts low and the Schmitt output rests in the power-down polarity.
The buffers moved to l=0.5u, where the kit's devices turn on at a lower gate voltage than the
pass device at l=0.13u. vout now peaks at 34.5 to 37.7 mV during the ramp (pd bench, three
corners, schematic, before the quiet test load).

The filter ignores pulses of either sign up to 193 ns at ff, 105 C at 1.14 V and at 1.32 V, its
fastest case, and up to 0.37 us at typical and 0.69 us at ss, -40 C (hand runs of
phelio_pd alone at every process corner at 1.14 and 1.32 V and -40 and 105 C, bisected to
6 ns). With en high the pull-up leaks 9.8 nA into the gate and the discharge 41 nA from vout at
ff, 105 C, 1.32 V, and the shunt takes 60 nA of the bias there (same hand runs). The loop bench
at 0.1 mA gave 63.73 deg at ss, -40 C and 57.57 deg at ff, 105 C with phelio_pd, against 63.78
and 57.54 deg on a scratch copy of the macro without it (schematic blocks around the extracted
core), and iq at typical stayed at 34.63 uA (iq bench).

The planted fault wires the discharge's gate to the buffered en instead of its inverse. The
discharge then loads vout while the regulator runs and is off in power-down. The quiescent current
at typical rises from 34.63 to 197.4 uA (iq bench on a scratch copy with the patch), which misses
the row iq in one run, so that is the row the fault is judged on. The pd bench catches it as
well, with vout rising to 107 to 155 mV while vin ramps with en low and still at 0.20 to 0.42 V
51 us after en falls (pd bench on the same copy, three corners), but it runs at three corners.

Quiet test load
---------------

The test load's switches used to move in nanoseconds, so the self-test opened with a 64 mV dip
and ended with a 54 mV rise of vout (a hand deck of the macro stepping tl in the sequencer's new
order, extracted core, typical). Each bit now drives its switch gate through a slow stage: a
32 nA branch from ibias, mirrored 2:3 onto the gate while the bit is high, a 32 nA pull-down
while it is low, and a MIM of 105 fF per unit on the gate. The switch conducts over about 0.37 V
of its gate, so the load current moves in 0.5 to 1.9 us (10 to 90 %, tload bench, three
corners). The kick capacitor of each bit, 24 fF per unit, is now moved by its own slow stage,
which starts from the switch gate as it crosses the switch's threshold, so the charge that
cancels the sinks' drain kick moves with the drains. No stage draws current once its gate has
settled low, and iq at typical stayed at 34.63 uA (iq bench). The way there:

- The first current source, a 0.15u/100u PMOS with its gate on vss, dumped about 100 fC of
  channel charge into the switch gate at turn-on, and half of each step came within 100 ns.
  The gate is now pulled up by a mirror fed from a branch that runs only while the bit is high.
- The current sources had their gates on the filtered bias at first, and their switching drains
  kicked the sinks. The load reached 1.939 mA on the step from 15 to 8 (tload bench at tt). Their
  gates are now on ibias.
- One source shared by the branch and the pull-down made the mirror node plunge when the branch
  turned on, and the gate jumped by 0.15 V. Each has its own source now.
- A source with a switch below it left a floating node beside the long device, whose charge
  moved ibias by 72 mV at the next edge (tload bench at tt). Every source has its own source
  terminal on vss, with its switch above it.
- An NMOS capacitor on the gate leaks 7 nA through its oxide at ff, 105 C, which held the gate
  12 mV under vout and code 15 at 1.821 mA against 1.827 mA. It became a MIM. With the MIM and
  a 1:1 mirror the step from 4 to 8 dipped to 0.14 mA at ss, because there the switch conducts
  high in its gate range (0.49 to 0.79 V) and the rising gate arrived late, so gates now rise
  1.5 times as fast as they fall.
- A 0.3u/110u source for the kick node held so much charge at its drain that the kick node fell
  three times faster than designed at ff, -40 C. The last rise of the drains went uncancelled,
  and the step from 8 to 15 peaked at 1.985 to 2.000 mA (tload bench at ff with temp=-40). The
  source became 0.15u/60u and the kick capacitor grew from 19 to 24 fF a unit.
- A keeper PMOS on the gate, gated by the kick node, sped up the rising edges and the load
  peaked at 2.076 mA at ff, -40 C. It was taken out, as was a gate capacitor referred to the
  drain, which made 0.4 us edges that came 1 to 1.3 us late.
- The post script first read a 0.2 ns, 0.17 mA spike of the bit inverters as a 1.975 mA peak.
  The output capacitor carries that charge and the loop never sees it, so the load is averaged
  over 20 ns before its peak is taken.

One timing error is left. When a bit turns off, its kick node rises once the gate is a PMOS
threshold below vout, while the drains follow the switch's NMOS threshold. The kick therefore
lands a few tenths of a microsecond after the drains have returned at tt and ss, and a little
ahead of them at ff, and the filtered bias is up to 11.7 mV off for a moment at ss (tload bench).
It raises no peak, because it comes after the drains have settled. The EA tail moves by up to
0.82 % 1 us after a change of code (tload bench at ff), against 0.1 % before and the plan's 1 %.

With the slow stages and the sequencer's ramp-down, vout stays within 10.3 mV of 1.000 V from
start until 5 us after done at typical, 8.5 mV at ss, -40 C and 10.2 mV at ff, 105 C (selftest
bench in the CI run at f089f77, extracted core), against the 66 mV opening dip and the 1.18 V
peak after done before. The load peaks at 1.842 mA during the steps at the three corners and at
1.975 mA, its settled code 15, at ff, -40 C (tload bench in the same run).

Operating points with the quiet test load
-----------------------------------------

The first CI run with the quiet test load and phelio_pd failed to find an operating point in
twelve runs at ss, -40 C: the dropout, step and psrr benches and eight runs of the loop bench,
every one with a load of 0.3 mA or more, or with msel set (CI run at e0fe450). ngspice's gmin
and source stepping both failed, and its transient fallback stopped at the atest pad's ESD diode.
The loads were ideal current sinks on vout. With the pass device off, an ideal sink also admits a
solution with vout below ground, and with the test load's slow stages (whose PMOS wells sit on
vout) the solver now ran into it. Convergence options (gminsteps, srcsteps, itl1, rshunt, gmin,
KLU) and a start value on vout each cured some runs and broke others in hand runs of the failing
decks. The regulation benches now load vout through benches/lib/load.sp, a current set by the
bench that falls to nothing below 0.2 V, as a real load does. It is the same current wherever
vout is above 0.2 V, and all twelve runs converge. The benches gave the same figures as before at
ss, -40 C (for example 36.7 mV of dropout and 63.8 deg of phase margin at 0.1 mA, signoff sim of
loop, dropout, step, psrr and load at ss).

In the CI run at f089f77 one run still needed ngspice's transient fallback, the loop bench at
ss, -40 C with 0.1 mA and the gate selected on atest (msel 11), for its second AC sweep. signoff
notes that a node may then be unsettled, and it was. The second sweep started its operating point
from the state that the first sweep left, and from there gmin and source stepping both failed.
The fallback then stopped with the atest pin at 0.10 V and vout 1.8 mV high, where the DC solution
has the pin at 0.46 V, because the pin's 20 pF charges through the mux's 2 MOhm and a weak
transmission gate for far longer than the fallback runs (hand op runs of that deck, extracted
core). The deck now
resets the circuit before the second sweep, so both sweeps solve from a fresh start, and both find
the DC solution by source stepping. The phase margin there moved from 63.80 to 63.79 deg.

Crossings with power-down
-------------------------

`make crossings` now runs the pd bench as well, and each signoff sim there takes 8 cores, which
brought the run to 56 minutes while `make plots` shared the machine. doc/crossings.rst lists four
misses, and none of them is a failure of a block that this change brought:

- pd_off_current (1 uA) is printed as missed at the two crossings that are hot, ff at 1.14 V and
  105 C (1.778 uA) and ff at 1.32 V and 105 C with wcs passives (2.049 uA). The crossings replace
  each row's corners with their own, and the 1 uA row is meant for typical and for ss, -40 C.
  Hot, the pass device's leakage is held to 10 uA by pd_off_current_hot, which both meet.
- loop_zero_load gives 24.84 deg against its 25 deg at ff, 1.32 V, -40 C. This own row came in
  after the previous crossings run, and the design before power-down gives 24.68 deg at the same
  point (loop bench at iload=0 on a scratch worktree of 28da574), so the bleed's margin at zero
  load is a little short when fast and cold with or without this change. The load range starts
  at 0.1 mA, where the same crossing gives 56.7 deg, so we list it rather than spend more of
  the quiescent current on the bleed.
- mux_phase_margin at ss, -40 C with bcs passives has no value for msel 11 at 0.1 mA. The second
  AC sweep of that run found no operating point, and ngspice's transient fallback stopped at the
  atest pad's ESD diode. The same deck at the sign-off corner needed that fallback in the CI run
  (see Operating points with the quiet test load). The other selections at that crossing give
  60.1 deg or more, and the mux open 60.1 deg at 0.1 mA.


Current limit
-------------

Without a limit the pass device drew 29 to 69 mA from vin with vout shorted through 1 Ohm (short
bench at tt, ss, ff and ff at -40 C on the design before the limit, schematic), from a rail that the
SerDes logic shares and through straps drawn for 2 mA. phelio_ilim in the core now holds it near
6 mA. A sense finger (XMS, one 1 um finger at the pass device's 0.13 um) shares the pass device's
gate and source, so it carries a two-hundredth of the pass current. A common-gate pair (XMC1, XMC2)
holds the sense drain sd at vout, and the sense current runs through XMC1 into an NMOS mirror. At
node y the mirror's copy meets a 25 uA PMOS reference (XMR, 25 times a 1 uA copy of the bench bias).
Below 25 uA the reference only delivers what the mirror draws. Above it the rest flows through the
diode XMD, and XMO returns eight times that into the gate. The EA can sink at most 8 uA from the
gate, so the clamp takes over within 1 uA of sense current, about 0.2 mA of load.

The servo lets the sense follow the pass device into triode. In dropout at ss, -40 C the pass
device carries 2 mA at 37 mV with its gate near 0.15 V, where a finger with its drain near ground
would read 9 to 16 mA. XMC2's bias is 0.3 uA from ibias (XMCB) plus a fifth of the sense current
(XMCT), so the pair stays at equal density from light load to the limit. sd sits 0.8 mV above
vout at 2 mA at ss, -40 C, and 13 mV below it at typical, where the pass device is not in triode
(hand DC sweeps of the macro, schematic). The dropout at ss, -40 C is 36.73 mV with the limit,
against 36.7 mV before it (dropout bench in the run of make test at b31ddda and in the CI run at
f54d8d0, extracted core).

The onset lies between 4.08 and 4.43 mA and the settled short current between 6.19 and 6.43 mA at
the three corners and at ff, 1.32 V, -40 C (short bench in the run at b31ddda, extracted core). The
two differ because in a short cg sits at ground and sd cannot fall below the vsg of XMC1, about
0.6 V, while the pass device has the whole supply across it. At 0.13 um drain-induced barrier
lowering then lets the pass device carry about 45 % more for the same sense current than with vout
at 1 V. Between the two, vout falls along the CDR load's fold-back. The 1 um finger matches the pass
device's 5 um fingers less well than a wider one would, and ten mismatch seeds at each of tt, ss, ff
and ff at -40 C put the onset between 3.69 and 4.95 mA and the current at the sweep's 15 mA end
between 5.58 and 6.96 mA (hand DC sweeps of the macro, schematic, before the servo and mirror took
the drawn 1 um fingers).

When a short lands the Miller capacitor drags the gate to about -0.16 V, and the current from vin
stays above 10 mA for some 40 ns before the clamp lifts the gate (hand transient of the first cut at
tt, schematic). Its peak is 55 to 63 mA (peak_ma, printed only). After the release the pass device
recharges the output at the limit, and vout is back within 30 mV in 0.47 to 0.70 us with 16 to 22 mV
of overshoot (short bench in the run at b31ddda, extracted core). With a load that asks for 1.5
times the limit, vout settles near 0.13 V and comes back by 6.4 uV at most, so the limit loop does
not ring where its gain is highest (ff, 1.32 V, -40 C) or anywhere else. A scratch copy with 5 pF
added on y rang for about 5 us with a ring-back of 100 mV, so the figure does see a loop short of
margin (short bench on a scratch copy of the first cut, schematic).

The limit adds 3.2 uA to the quiescent current at typical (34.63 to 37.84 uA, iq bench in the two
runs above), against the plan's 2 uA. 1.06 uA goes to the reference's bias and 0.33 uA to XMCB.
The rest scales with the load, because the sense current is drawn twice, in the sense branch and
in its copy at y, and XMCT takes a fifth of it once more. At the iq bench's 0.1 mA that is about
1.4 uA (operating points of the macro, schematic).

With en low, phelio_pd shunts ibias, so the reference and XMCB are off, XMD pulls y to vin, and
the gate sits at vin with the sense off. The clamp can only lift the gate, so it agrees with the
pull-up. Against the CI run at f54d8d0 the pd rows moved by 0.6 mV, 0.09 uA and 0.03 mA at most.

The limit sits above the load range. Against the CI run at f54d8d0 no worst figure from 0.1 to 2 mA
moved by more than 0.5 dB, 0.4 deg or 0.2 mV, so the behavioural model has no limit. The output
error over 40 seeds is the exception, from 7.8 mV (ff, seed 23) to 10.4 mV (ss, seed 38). ngspice
draws each device's mismatch in netlist order, so the limit's devices gave every seed a new draw of
the whole core. Seed 38 is a flat offset of 10.3 mV from 0.1 to 2 mA, where a clamp at work would
grow with load, and the same deck with the extracted core's devices listed in reverse order moved
vout at 0.1 mA from 0.9897 to 0.9973 V (hand runs of the load bench's deck at ss, seed 38).

The planted fault draws and netlists the reference diode XMRD 0.5 um wide, the clamp diode's
width typed in place of 1 um. The reference doubles and the short draws 11.1 to 11.4 mA, which
misses short_current at every corner. A lost clamp gain would not do as a fault. With XMO at one
unit the clamp needs 8 uA more of sense current before it overrides the EA, and the limit rises
only to about 8.6 mA, still inside the row (hand DC sweeps, schematic).

`make crossings` ran the short bench as well, in 19 minutes on 8 cores. Every short bench row is
met at every crossing, with the onset lowest at ff, 1.14 V, 105 C (4.01 mA) and the short current
highest at ff, 1.32 V, -40 C (6.43 mA). The two misses are the 1 uA power-down row at the hot
crossings, as before (Crossings with power-down). loop_zero_load at ff, 1.32 V, -40 C gives
25.24 deg, against 24.84 deg in the run before, so it is now met.

Failures met on the way:

- The first servo biased XMC2 with a fixed 0.5 uA. XMC1 then ran at a much higher density near
  the limit, so sd sat 50 to 60 mV above vout at ss, -40 C, where the pass device is in triode at
  the limit, and the sense read about 60 % of its share. With one mismatch seed at ss the limit
  at a vout of 1 V rose to 7.4 mA while the settled short current was 6.1 mA (hand DC sweeps,
  schematic). XMCT now adds a fifth of the sense current to XMC2's bias.
- The drawn servo pair and sense mirror are common-centroid rows of 1 um units, and the schematic
  had 5 um and 2 um fingers. sd then sat 10.9 mV below vout at 2 mA with 1.04 V in at typical on
  the extracted core, against 4.5 mV on the schematic (hand DC runs of both views). The schematic
  now has the drawn fingers, and at ss, -40 C, where dropout matters, sd sits within 1 mV of vout
  at 2 mA.
- The model bench swept the gate down to 0 V with vout held at its operating point to find the
  EA's output compliance. With the limit in, the pass device carried tens of mA there and the
  clamp drove the gate too, so the bench read the clamp's current as the EA's. The model's
  dropout came out at 82.6 to 235.6 mV (run of make test at 37a2a4a). Those sweeps now hold vout
  at vin, where neither the pass device nor the sense carries current, and the model's dropout is
  29.3 to 36.3 mV as before.


Bench cost
----------

CI must finish in 150 core-minutes, because a CI machine may have two cores and a run that is still
going after 120 minutes does not land. At 55d535c the ngspice runs of CI alone took about 330
core-minutes on the machine of that run, and a signoff run of only the spec checks took 140
core-minutes here (`signoff run --only spec` at 55d535c, five cores, other jobs beside it).

Every run named in this section simulates the extracted core with the other blocks as schematics,
as the benches do. Most of every macro transient went to the 5 MHz clock. Each edge of a pulse
source is a pair of breakpoints. ngspice restarts at a tenth of the 1 ns ramp after each one and
doubles its step back up, so a clock period costs about 46 time points with nothing else moving
(selftest bench at tt, a 20 ns largest step). The decks also took 2 to 10 ns steps between edges at
reltol=1e-4, ran records up to 88 us long and saved every node. Each deck now takes the largest
step and the tolerance that its figures need, records only the window that it measures, and saves
only the vectors that its post script reads. The clock still runs wherever it ran, with its 1 ns
edges.

================ ============================================== ========== ==========
bench            change                                         old (s)    new (s)
================ ============================================== ========== ==========
mux              six records of 7 to 38 us instead of eight of  367        97
                 20 and 45 us, reltol=3e-3, 100 ns largest step
pd               the run stops once vout is below 0.1 V after   157        47
                 en falls, reltol=1e-3
step             edges at 5 and 15 us, a 25 us record, 10 ns,   133        39
                 reltol=1e-3
powerup          a 30 us record, 50 ns, reltol=1e-3             105        30
iq               a 15 us record, 50 ns, reltol=1e-3             70         21
core             a 30 us record, 20 ns, reltol=1e-3             8.9        3.5
tload            20 ns instead of 5 ns                          13.8       4.4
cmp              5 ns instead of 1 ns                           26.2       18.5
load             straight to source stepping                    5.8        1.8
selftest         trtol=7 instead of the 1 that XSPICE sets,     411        233
                 10 ns largest step
================ ============================================== ========== ==========

The times are the CPU seconds of one run at typical on one core of this machine, signoff sim with
its extraction for the first six rows and ngspice alone for tload and cmp. The load row gives one
run with the extraction before, and the mean of its 123 runs after. The selftest row is ngspice
alone on the deck as signoff writes it, with eight runs at once on the 8 cores (Self-test run
time). The loop, dropout and psrr
benches also go straight to source stepping (benches/lib/source_stepping.sp). In every run of those
benches at 55d535c plain Newton and gmin stepping failed, and the operating point came from source
stepping, or in the one loop run of Operating points with the quiet test load from the transient
fallback. Going straight there takes 420 iterations instead of 2934 (load bench at tt) for the same
solution, within 1.4 nV.

The step bench now steps its load at 5 and 15 us, because vout held its level within 5 uV from 4 us
after the operating point and from 9 us after the rising edge in the old 60 us record at all three
corners. Its largest step is 10 ns, because the dip is deepest about 100 ns into the rising edge
and 20 ns made it 0.4 mV deeper at tt. The mux bench reads its two selections of vout from 00 out
of the stepped records, whose first 20 us are the same stimulus, and its options are cards, because
each reset reads the netlist again and drops options set in .control. The pd bench stops at the
first point below 0.1 V after en falls (ngspice's stop when). A part that discharges slowly runs on
to 88 us, which still times a discharge of up to the row's 50 us, and the post script prints no
t_off_us from a record in which vout never gets there. Its largest step stays at 10 ns, because at
20 ns the overshoot at start at ff crossed the 30 mV settling band and moved t_start by 0.1 us.

The planted power-down fault is now judged on the row iq (Power-down), one run at typical instead
of the pd bench at three corners.

Every row's worst figure, before (`signoff run --only spec` at 55d535c, whose worst figures are
those that README gave from the CI run at f089f77) and after (the CI run at f54d8d0). The
transistor rows come from the extracted core with the other blocks as schematics, the model rows
from the model, and the sequencer's from its logic simulation and routed flow:

========================= ================= ======== ========
row                       limit             before   after   
========================= ================= ======== ========
regulates_typ             max 30 mV         0.182    0.1805
regulates                 max 30 mV         1.774    1.776
vout_accuracy             max 30 mV         2.392    2.392
vout_accuracy_mismatch    max 30 mV         7.843    7.843
dropout                   max 120 mV        36.7     36.7
dropout_stretch           max 80 mV         36.7     36.7
phase_margin              min 50 deg        57.62    57.62
undershoot                max 100 mV        40.12    40.27
psrr_1khz                 min 40 dB         48.28    48.28
psrr_1mhz_stretch         min 20 dB         5.122    5.122
iq                        max 40 uA         34.63    34.63
selftest_pass             min 1             1        1
selftest_catches_high_ref max 0             0        0
model_agreement           max 5 mV          0.001529 0.001529
logic_bench               max 0             0        0
logic_reset               max 0             0        0
flow_setup_slack          min 0 ns          9.1769   9.1769
flow_hold_slack           min 0 ns          0.10668  0.10668
flow_route_violations     max 0             0        0
selftest_catches_low_ref  max 0             0        0
selftest_done_high_ref    min 1             1        1
selftest_done_low_ref     min 1             1        1
selftest_quiet            max 50 mV         10.33    10.34
selftest_start_with_en    min 1             1        1
selftest_en_drop_done     min 1             1        1
selftest_en_drop_fails    max 0             0        0
mux_phase_margin          min 50 deg        57.63    57.63
mux_glitch                max 30 mV         9.584    9.609
loop_zero_load            min 25 deg        29.11    29.11
cmp_trip                  max 3 mV          0.5      0.5
cmp_kickback              max 2 mV          0.1851   0.1842
cmp_offset_lo             max 3 mV          1.7638   1.7638
cmp_offset_hi             max 3 mV          1.0341   1.0341
cmp_decision_time         max 20 ns         7.278    7.277
tload_code1               min 0.1 mA        0.1176   0.1176
tload_code15              max 2 mA          1.841    1.841
tload_code15_ff_cold      max 2 mA          1.975    1.975
tload_lsb_typ             0.119 to 0.131 mA 0.1212   0.1212
tload_peak                max 2 mA          1.842    1.842
model_phase_margin        min 50 deg        56.48    56.48
model_dropout             max 120 mV        36.29    36.29
pd_off_current            max 1 uA          0.03782  0.03761
pd_off_current_hot        max 10 uA         2.05     2.05
pd_ramp                   max 100 mV        37.46    37.46
pd_start                  max 20 us         2.481    2.478
pd_overshoot              max 100 mV        29.89    29.84
pd_peak_current           max 5 mA          2.071    2.071
pd_discharge              max 50 us         1.212    1.197
========================= ================= ======== ========

No verdict changed, and no figure moved by more than 0.29 % of its limit at any corner, condition
or seed (the comparator's kickback at ss, 0.1573 to 0.1516 mV). The undershoot moved most among the
rows' worst figures, 0.15 mV, from the step bench's tolerance and shorter record. The self-test
took its present step control after the CI run at 6d68fe1, and the datasheet's tables from that
run and from the one at f54d8d0 differ only in the self-test's figures. vout's movement went from
10.33 to 10.34 mV at tt and from 8.496 to 8.498 mV at ss, and fb's highest point over the judged
clocks from 800.4 to 800.5 mV at tt.

The CI run at f54d8d0 on a clean clone took 8 min 34 s on 8 cores and 60.4 core-minutes of CPU, as
.ci/run prints them. The time of each bench's run folders in that run, with eight runs at once on
the 8 cores, so close to each run's CPU time:

======== ===== ======= ===========
bench    runs  minutes longest run
======== ===== ======= ===========
selftest 9     31.7    3.9
pd       6     5.2     0.9
mux      3     4.9     1.7
cmp      13    4.6     0.4
load     123   3.1     0.0
step     3     1.8     0.6
loop     33    1.5     0.1
powerup  3     1.4     0.5
flow     1     1.1     1.1
tload    12    1.0     0.1
model    3     1.0     0.3
iq       1     0.3     0.3
psrr     6     0.1     0.0
dropout  3     0.1     0.0
logic    1     0.0     0.0
======== ===== ======= ===========

The four planted faults of signoff/phelio.toml took 43 s, the core's own configuration about 20 s,
and the build and the tests of the measurement code the rest.

The short bench came with the current limit. It holds the clock low in its two transients. With
the test off the clock only gates the comparators, and its edges made 9,000 of the short's 9,800
time points (41 s against 5.4 s of CPU at tt) while moving no figure by more than 0.2 mV or
0.01 mA. Its largest steps are 50 ns in the short and 20 ns in the overload, and it keeps the
configuration's reltol of 1e-4, because at 1e-3 two runs of an earlier deck stopped on a time
step too small just after the release. Its four runs took 0.5 core-minutes in the run of make test
at b31ddda. The limit's 43 transistors (8 of them dummies) raised the macro's device count, and
the self-test's nine runs went from 31.7 to 37.8 core-minutes, the longest from 3.9 to 4.8 minutes
(ss, good part). That run took 9 min 57 s on 8 cores and 69.5 core-minutes of CPU.

Self-test run time
------------------

The self-test bench takes a 10 ns largest step with the configuration's reltol=1e-4 and trtol=7.
XSPICE sets trtol=1 whenever a code model is in the deck, and 7 is ngspice's own default, so only
the truncation error is loosened. A good part at tt takes 233 s of CPU and 32,800 time points
against 411 s and 74,600 with the 2 ns step and trtol=1 it had before (hand runs of the deck as
signoff writes it, extracted core, both with eight runs at once on the 8 cores). The nine runs took
31.7 core-minutes in the CI run at f54d8d0, the longest 3.9 minutes, against 60.3 and 7.5 at
6d68fe1. In the next CI run, at 94a1c29 with the same deck and the same figures, they took 32.3
core-minutes and the longest 4.1 minutes (the good part at ss).

The settings that loosened reltol, or took a 20 ns step, lost the time step in some run. ngspice
then reported "Timestep too small" with a step of about 1e-20 s, most often naming the atest pin's
ESD diode, so signoff voided the run. The table gives every setting that we ran, as hand runs and
signoff sim runs of the selftest deck with the sequencer co-simulated and the extracted core. The
conditions are the nine of CI and, at ss, vref - 60 mV, en raised at start, en dropped and bcs
passives, and ff with vref - 60 mV. Some campaigns were stopped once runs had failed, so the last
column counts the runs that finished. The CPU times at tt were taken with other runs beside them,
so they compare only within a campaign.

=============================== ========== ===============================================
largest step, trtol, reltol     CPU at tt  runs that failed, of those that finished
=============================== ========== ===============================================
20 ns, 7, 1e-3                  120 s      ss good part and ss with vref + 60 mV, of 9
20 ns, 7, 1e-3, abstol 1e-10               ss good part and ss with vref + 60 mV, of 6
20 ns, 30, 1e-4                 145 s      ff good part, ss with vref + 60 mV and - 60 mV,
                                           ss with en raised at start, ss with bcs
                                           passives, of 9
20 ns, 1, 1e-4                  330 s      tt with vref + 60 mV, ss with en raised at
                                           start, of 3
5 ns, 7, 1e-3                   141 s      ss with vref + 60 mV and - 60 mV, of 7
2 ns, 7, 1e-3                              ss good part, ss with en raised at start, of 8
20 ns, 7, 1e-3, chgtol 1e-16               ss with vref + 60 mV and - 60 mV, ss with en
                                           raised at start, of 11
20 ns, 7, 1e-3, maxord=1        224 s      none, of 3 (tt, ss and ff good part)
2 ns, 7, 1e-4                   291 s      none, of 8
5 ns, 7, 1e-4                   263 s      none, of 12
10 ns, 7, 1e-4                  233 s      none, of 14
=============================== ========== ===============================================

The 5 ns and 10 ns rows went through the nine conditions of CI. The 5 ns row also went through ss
with vref - 60 mV, en raised at start and bcs passives, and the 10 ns row through those, ss with en
dropped and ff with vref - 60 mV. pass and done came out as in CI in every one of those runs, and
in the good-part runs at the three corners vout's movement and fb's range over the judged clocks
stayed within 0.1 mV of the CI run at 6d68fe1. Backward Euler (maxord=1) ran through its three
runs, but put vout's movement 0.53 mV low at tt (9.81 against 10.33 mV), more than 1 % of the
row's 50 mV, so we did not take it.

A failure needs the comparators clocked. With the sequencer replaced by sources, at ss with a 20 ns
step and reltol=1e-3, the macro without its comparators ran through, and so did the comparators
alone, while the comparators with the core failed. Every failure came within about 10 ns of a clock
edge, during a decision or at the first short step after a long one. Each deck fails at the same
time point every time it runs, so this is a numerical hazard of the macro under looser step control,
not noise, and each change of the deck moved the failure to another edge. In those decks or the
co-simulated ones the failure stayed without the atest pin's ESD pair, with separate supply, bias or
fb for the comparators, with the NOR latch's floating stack nodes tied to vin through 1 MOhm, with
plain resistors for the preamplifier loads, with KLU, a larger pivot threshold, a larger gmin,
itl4=40, abstol up to 1e-9, extra breakpoints before each clock edge, 3 ns clock edges or a clock
without breakpoints. The core's schematic in place of its extraction ran through the one ss run it
got, and rshunt=1e15 through one of two at ss. We did not find the cause. reltol also sets Newton's
convergence test, while trtol sets only the truncation error, which fits the table but proves
nothing.

Device evaluation is about 90 % of a self-test run's CPU (203 of 233 s in the hand run at tt with
the 10 ns step, from ngspice's rusage). The extracted core holds every finger as its own device, 123
transistors against 23 instances in its schematic, and the macro about 340 in all, so each Newton
iteration costs about 1.5 ms of CPU whatever the step control.

Capacitance on vout
-------------------

The datasheet bounds the capacitance that the CDR domain adds on vout at 10 pF, and the loop bench
now carries that much instead of 2 pF. From 0.1 to 2 mA the margin stays at 55.7 deg or more at the
three corners (CI run at dd24548, extracted core with the other blocks as schematics) and 54.7 deg
or more at the crossings (`make crossings` with the benches of that commit). At zero load the extra
capacitance lowers the output pole that the bleed holds up, and costs about 2 deg. loop_zero_load
gives 27.5 deg at typical, against 29.5 deg in the run of make test at b31ddda, and misses its
25 deg again at ff, 1.32 V, -40 C with 23.3 deg, against 25.2 deg in the crossings run before. The
load range starts at 0.1 mA, so we list the miss in doc/crossings.rst, as in Crossings with
power-down, rather than spend more of the quiescent current on the bleed.
