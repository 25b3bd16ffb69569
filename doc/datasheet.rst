Phelio datasheet
================

Phelio is a 1.000 V, 2 mA low-dropout regulator for the clock and data-recovery domain of an
optical-link transceiver, on IHP SG13G2 with sg13_lv devices only. It needs no external
capacitor. It runs from the 1.2 V core rail, which may sag to 1.14 V, and feeds the CDR and VCO
bias with loads from 0.1 to 2 mA. A self-test on the chip steps a known load and judges the
output against a window, so a production tester can check load regulation with a few digital
pins and two reference levels instead of a precision load.

The regulator is an NMOS-input symmetrical OTA driving a common-source PMOS pass device, with a
6 pF MIM Miller capacitor from the output to the pass gate and a 50 pF MIM output capacitor. An
rhigh divider (one top unit to four bottom units, with a feed-forward capacitor across the top
unit) feeds 0.8 V back against the 0.8 V reference. The self-test hardware adds a test load of
four binary-weighted NMOS sinks, two window comparators on the feedback node and an analog test
mux. A small SystemVerilog sequencer (phelio_seq) runs the test. An enable pin, en, powers the
regulator down to leakage and discharges its output.

Every figure in this datasheet names the run that made it and says whether it comes from the
extracted layout, the schematic or the Verilog-A model. "Extracted" means that the core (error
amplifier, pass device, Miller capacitor and divider) is simulated from its drawn layout with
wiring capacitance, while the output capacitor, the test load, the comparators and the mux are
schematics with estimated wire loads. "Schematic" means a bench of one undrawn block alone.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 18 64

   * - pin
     - direction
     - function
   * - vin, vss
     - supply
     - 1.2 V core rail and ground, which feed every analog block
   * - en
     - input
     - high to regulate, low for power-down, a CMOS input in the vin domain
   * - vout
     - output
     - 1.000 V for loads of 0.1 to 2 mA
   * - vref
     - input
     - 0.800 V reference, a MOS gate
   * - ibias
     - input
     - 10 uA bias current, sunk by an NMOS diode
   * - clk
     - input
     - 5 MHz clock for the comparators and the sequencer
   * - vlo, vhi
     - input
     - window levels for the self-test, 0.76 V and 0.84 V
   * - rst_n, start
     - input
     - sequencer reset (active low) and start
   * - done, pass
     - output
     - self-test finished, and 1 when the part passed
   * - msel1, msel0
     - input
     - test mux select
   * - atest
     - output
     - analog test pin

Inside the IP the sequencer drives test_en and tl[3:0] into the analog macro and takes flag_lo
and flag_hi back. These nets are not pins of the IP.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - parameter
     - min
     - typ
     - max
     - unit
   * - supply vin
     - 1.14
     - 1.20
     - 1.32
     - V
   * - junction temperature
     - -40
     - 27
     - 105
     - C
   * - load current
     - 0.1
     -
     - 2.0
     - mA
   * - reference vref
     -
     - 0.800
     -
     - V
   * - bias current into ibias
     -
     - 10
     -
     - uA
   * - clock, during the self-test
     -
     - 5
     -
     - MHz
   * - window levels vlo and vhi
     -
     - 0.76 and 0.84
     -
     - V

en is filtered, so pulses shorter than 100 ns are ignored, and a weak pull-down makes an open
pin read low. The sequencer takes en as well and holds the self-test off until the regulator is
up (see Self-test).

The load range starts at 0.1 mA because the output pole falls below the loop's unity-gain
frequency at lighter loads. A 16 uA bleed inside the test load keeps the loop stable with no
load at all (29.1 degrees of phase margin or more in the CI run's loop bench at zero load, on
the extracted core), so an unloaded part on the tester or after the self-test does not
oscillate. Below 0.1 mA the margin is not held to the 50 degrees of the table below.

Electrical characteristics
--------------------------

The table gives each figure's least and greatest value over the three sign-off corners (tt,
1.20 V, 27 C; ss, 1.14 V, -40 C; ff, 1.32 V, 105 C), over the conditions listed, and over the 40
mismatch seeds where the condition says so. The typical value is the one at tt, 1.20 V, 27 C
without mismatch, the worst of its conditions. The tables are written by ``make
datasheet-table`` (doc/datasheet_table.tcl) from what each bench printed in the run that they
name.

.. electrical table: written by doc/datasheet_table.tcl, do not edit by hand

Figures from the CI run of make test at commit f54d8d0 (8 min 34 s and 60.4 core-minutes of CPU on 8 cores).

.. list-table::
   :header-rows: 1
   :widths: 20 24 8 8 8 14 7 11

   * - parameter
     - conditions
     - min
     - typ
     - max
     - limit
     - unit
     - view
   * - output error after power-up
     - 1 mA, vin ramped in 10 us
     - 0.0004432
     - 0.1805
     - 1.776
     - 30 max
     - mV
     - extracted
   * - output error
     - 0.1 to 2 mA
     - 0.0545
     - 0.2706
     - 2.392
     - 30 max
     - mV
     - extracted
   * - output error, mismatch
     - 0.1 to 2 mA, 40 seeds at each corner
     - 0.0837
     - -
     - 7.843
     - 30 max
     - mV
     - extracted
   * - load regulation
     - 0.1 to 2 mA
     - 0.04042
     - 0.07158
     - 0.4284
     - 
     - mV/mA
     - extracted
   * - dropout
     - 2 mA
     - 29.43
     - 34.01
     - 36.7
     - 120 max (stretch 80)
     - mV
     - extracted
   * - phase margin
     - 0.1, 0.3, 1 and 2 mA
     - 57.62
     - 61.78
     - 79.26
     - 50 min
     - deg
     - extracted
   * - unity-gain frequency
     - 0.1, 0.3, 1 and 2 mA
     - 1.722
     - 1.982
     - 2.141
     - 
     - MHz
     - extracted
   * - phase margin, no external load
     - 16 uA bleed and divider only
     - 29.11
     - 29.11
     - 31.76
     - 25 min (own row)
     - deg
     - extracted
   * - phase margin, test mux on
     - vout, fb or gate on atest with 20 pF, 0.1 and 2 mA
     - 57.63
     - 61.78
     - 79.51
     - 50 min (own row)
     - deg
     - extracted
   * - undershoot
     - 0.1 to 2 mA in 1 us
     - 24.49
     - 31.16
     - 40.27
     - 100 max
     - mV
     - extracted
   * - overshoot
     - 2 to 0.1 mA in 1 us
     - 27.92
     - 34.85
     - 43.01
     - 
     - mV
     - extracted
   * - power-up overshoot
     - 1 mA, vin ramped in 10 us
     - 45.64
     - 55.52
     - 70.4
     - 
     - mV
     - extracted
   * - supply rejection
     - 1 kHz, 2 mA, vin 1.2 and 1.32 V
     - 48.28
     - 60.49
     - 64.82
     - 40 min
     - dB
     - extracted
   * - supply rejection
     - 1 MHz, 2 mA, vin 1.2 and 1.32 V
     - 5.122
     - 5.854
     - 7.396
     - 20 min (stretch)
     - dB
     - extracted
   * - quiescent current
     - test off, bench bias excluded
     - 34.63
     - 34.63
     - 34.63
     - 40 max, typical only
     - uA
     - extracted
   * - test load, code 1
     - vout 0.95 to 1.05 V
     - 0.1176
     - 0.1187
     - 0.1326
     - 0.100 min (own row)
     - mA
     - schematic
   * - test load, code 15
     - vout 0.95 to 1.05 V, and ff at -40 C
     - 1.749
     - 1.841
     - 1.975
     - 2.000 max (own row)
     - mA
     - schematic
   * - vout movement, mux selecting
     - pin at 0 V or 1.0 V, msel stepped
     - 8.159
     - 8.162
     - 9.609
     - 30 max (own row)
     - mV
     - extracted
   * - comparator trip error
     - fb through the divider's resistance
     - 0.5
     - 0.5
     - 0.5
     - 3 max (own row)
     - mV
     - schematic
   * - comparator kickback on fb
     - during a decision
     - 0.1432
     - 0.1432
     - 0.1842
     - 2 max (own row)
     - mV
     - schematic
   * - comparator decision time
     - 5 mV overdrive
     - 5.012
     - 5.012
     - 7.277
     - 20 max (own row)
     - ns
     - schematic
   * - self-test verdict, good part
     - 1 is pass
     - 1
     - 1
     - 1
     - 1
     - 
     - extracted
   * - self-test verdict, vref + 60 mV
     - 1 is pass
     - 0
     - 0
     - 0
     - 0
     - 
     - extracted
   * - self-test verdict, vref - 60 mV
     - 1 is pass, typical only
     - 0
     - 0
     - 0
     - 0
     - 
     - extracted
   * - fb while judged, good part
     - lowest over the judged clocks
     - 799.5
     - 799.8
     - 801.1
     - 
     - mV
     - extracted
   * - 
     - highest over the judged clocks
     - 800.5
     - 800.5
     - 802.2
     - 
     - mV
     - extracted
   * - vout movement, self-test
     - good part, from start to 5 us after done
     - 8.498
     - 10.34
     - 10.34
     - 50 max (own row)
     - mV
     - extracted
   * - test load, peak during a step
     - every step up and down, vout 0.95 to 1.05 V, and ff at -40 C
     - 1.75
     - 1.842
     - 1.975
     - 2.000 max (own row)
     - mA
     - schematic

.. end of electrical table

Curves
------

The curves are made by ``make plots`` (doc/plots.tcl), which runs ``signoff sim`` on each bench
at the corners shown and plots what the bench wrote. They show the extracted core with the other
blocks as schematics, except where a caption says otherwise.

.. figure:: plots/load_regulation.png

   Output voltage against load at the three corners (load bench).

.. figure:: plots/loop_gain.png

   Loop gain and phase at 0.1 and 2 mA, typical corner, with the loop broken at fb (loop bench).
   The unity-gain frequency is about 2 MHz. The CI run gave 61.8 degrees of phase margin at
   0.1 mA and 76.6 degrees at 2 mA at this corner.

.. figure:: plots/psrr.png

   Supply rejection at 2 mA from the 1.2 V rail (psrr bench). The rejection falls with the loop
   gain above a few kHz and is 5.1 to 6.7 dB at 1 MHz from this rail in the CI run, well short
   of the 20 dB stretch row.

.. figure:: plots/load_step.png

   Load step from 0.1 to 2 mA and back with 1 us edges (step bench). The CI run gave 31.2 mV of
   undershoot at typical and 40.3 mV at ff, 105 C.

.. figure:: plots/powerup.png

   Power-up with vin ramped from 0 to 1.2 V in 10 us at 1 mA (powerup bench). vout follows vin
   until the loop takes over. In the CI run it overshot by 56 mV at typical and stayed within
   30 mV of 1.000 V from 10.4 us on, as the ramp ends.

.. figure:: plots/selftest.png

   A self-test run on a good part (selftest bench, sequencer co-simulated with Verilator). The
   start comes at 1.1 us and waits for the hold-off, so test_en rises near 21 us. vout moves by
   a few millivolts at each change of the load code and stays far inside 50 mV of 1.000 V
   until done and after it.

.. figure:: plots/model_agreement.png

   Output voltage against load from the Verilog-A model and from the extracted core with the
   output capacitor in the same surroundings, typical corner (model bench).

Power-down
----------

With en low the regulator draws leakage only. phelio_pd shunts the bias diode's gate to ground,
so the error amplifier, the test load and the comparators lose their current, pulls the pass
gate to vin, and discharges vout through a long NMOS. The bench bias may stay on and then flows
into the shunt. vout stays near 0 V while vin ramps with en low, so the CDR domain never sees a
supply that the controller did not ask for. When en rises the bias returns and the error
amplifier pulls the gate down, so vout rises under the loop's control with little overshoot and
an inrush of about 0.1 mA above the load. When en falls vout is discharged in about a
microsecond with no load (power-down table below).

.. power-down table: written by doc/datasheet_table.tcl, do not edit by hand

Figures of the power-down bench in the CI run of make test at commit f54d8d0 (8 min 34 s and 60.4 core-minutes of CPU on 8 cores), at 0.1 and 2 mA, the worst of the two.
The core is its extracted layout, the other blocks are schematics.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - figure
     - tt_1v20_27c
     - ss_1v14_m40c
     - ff_1v32_105c
     - limit
   * - current from vin with en low (uA)
     - 0.03761
     - 0.01128
     - 2.05
     - 1 max (10 max at ff)
   * - vout peak while vin ramps with en low (mV)
     - 36.68
     - 34.05
     - 37.46
     - 100 max
   * - start, en rising to vout within 30 mV (us)
     - 1.828
     - 2.478
     - 1.368
     - 20 max
   * - overshoot at start (mV)
     - 23.92
     - 22.68
     - 29.84
     - 100 max
   * - peak current from vin at start (mA)
     - 2.067
     - 2.068
     - 2.071
     - 5 max
   * - discharge, en falling to vout below 0.1 V (us)
     - 0.9566
     - 1.21
     - 0.8271
     - 50 max

.. end of power-down table

The power-down bench ramps vin from 0 V in 10 us with en low, raises en with a load of 1 V /
iload switched on, drops the load and then en, and carries 10 pF of CDR capacitance on vout
besides the 50 pF output capacitor. The current with en low is the mean current from vin over
ten clock periods once the ramp has settled, without the bench bias. Most of it is the pass
device's leakage with the whole supply across it, which drain-induced barrier lowering raises
when hot, so its limit is 10 uA at ff and 1 uA elsewhere. These rows are the project's own.

.. figure:: plots/powerdown.png

   Power-down bench at typical with 2 mA of load (``make plots``). vin ramps with en low until
   11 us, en rises at 15 us with the load switched on, and the load goes off at 36 us, 1 us
   before en falls. The bench's switch drops the 2 mA at once, so vout jumps toward vin just
   before en falls. Load steps with 1 us edges are the step bench's.

Self-test
---------

The self-test runs with no external load on vout. A rising edge on start (sampled on clk) asks
for a run. The sequencer takes en through a two-flop synchroniser and holds off for 100 clocks
(20 us at 5 MHz) after it rises, the regulator's start-up time, and after a reset. A start seen
while en is low or during the hold-off runs at the hold-off's end, so a system can tie start to
en and read done 47 us later. The sequencer raises test_en with the load code tl at 1, so the loop
always carries at least one LSB (0.125 mA) while it is judged, and then steps tl through 1, 2,
4, 8 and 15. Each code lasts 20 clocks. The first 16 clocks (3.2 us) let the loop settle after
the step, and in the last 4 both flags must be high. flag_lo is high while fb is above vlo, and
flag_hi while fb is below vhi, so the output must lie within 50 mV of 1.000 V. After code 15
the sequencer steps the code down through 8, 4, 2 and 1, 8 clocks each and not judged, then
drops test_en and tl together and raises done, with pass high only if every judged flag was
high. test_en is high for 132 clocks (26.4 us). A start held high runs the test once. A start
seen during a run is ignored, and rst_n stops a run at once. The loads in the table are the test
load bench's at typical in the CI run.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - clocks after test_en rises
     - tl
     - load at typical, vout at 1.0 V
   * - 0 to 19
     - 1
     - 0.121 mA
   * - 20 to 39
     - 2
     - 0.242 mA
   * - 40 to 59
     - 4
     - 0.484 mA
   * - 60 to 79
     - 8
     - 0.966 mA
   * - 80 to 99
     - 15
     - 1.806 mA
   * - 100 to 107
     - 8
     - 0.966 mA
   * - 108 to 115
     - 4
     - 0.484 mA
   * - 116 to 123
     - 2
     - 0.242 mA
   * - 124 to 131
     - 1
     - 0.121 mA

A fall of en during a run ends it on the clock after the synchroniser has seen it, with test_en
and tl low, done high and pass low, because the comparators lose their bias with en. A glitch on
en can therefore end a run with pass low, but it can never pass a bad part. A fall of en with no
run on leaves done and pass as they were, so the last verdict can be read in power-down.

Each switch of the test load turns on and off through a slow stage, so the load current moves in
0.5 to 1.9 us (10 to 90 %, tload bench in the CI run, schematic), and the ramp-down leaves the
loop one LSB before test_en falls. vout
therefore stays close to 1.000 V through the whole run, and a system can run the self-test at
power-on with the CDR alive. The own row selftest_quiet holds vout within 50 mV of 1.000 V from
start until 5 us after done on a good part at every corner.

The comparators are biased and clocked only while test_en is high, and each has a static
preamplifier in front of its StrongARM latch, so that the latch's kickback never reaches fb. Their
input offset sigma over 10 mismatch seeds at typical is 1.76 mV for the low comparator and
1.03 mV for the high one (cmp bench in the CI run, schematic, as ``signoff run`` reports it).

The self-test catches an output that leaves the window at any code from 0.125 to 1.875 mA: a
weak or open pass device, a broken divider, an error amplifier that has lost its gain or gained
a large offset, and a reference or bias that is far off. It reports fail on a good part whose
reference is raised by 60 mV at every corner, and lowered by 60 mV at typical (selftest bench in
the CI run, extracted core). It cannot see errors smaller
than the window, so it does not check the 30 mV accuracy of the specification. It says nothing
about stability beyond the settling that ends before the judged clocks, nothing about supply
rejection, line regulation or quiescent current, and nothing about loads above 1.875 mA. The
test mux is not exercised.

Test mux
--------

.. list-table::
   :header-rows: 1
   :widths: 15 25 60

   * - msel1 msel0
     - atest
     - path
   * - 00
     - open
     - normal operation
   * - 01
     - vout
     - 200 kOhm of rhigh and a transmission gate
   * - 10
     - fb
     - 10 MOhm of rhigh and a transmission gate
   * - 11
     - gate
     - 2 MOhm of rhigh and a transmission gate

The select is decoded break-before-make. The series resistors keep the tester's pin (ESD pair
and 20 pF) out of the loop, so the phase margin stays above 50 degrees with any input selected,
and a pin left charged at 0 V or 1.0 V moves vout by less than 30 mV when it is selected (loop
and mux benches in the CI run, extracted core, own rows). Read fb and gate with a high-impedance probe, because the series
resistance divides against the tester's own load.

Behavioural model
-----------------

model/phelio_ldo.va is a Verilog-A model of the core with its output capacitor, compiled by
OpenVAF for ngspice. Its ports are vin, vss, vout, vref, fb and fb_ea (tie fb to fb_ea, as the
macro does, or break the loop between them). The model bench (model/characterise.tcl) takes every
parameter from simulations of the extracted core at the corner in hand: the error amplifier's
transconductance, output resistance, offset, output swing and mirror pole, the gate and Miller
capacitances, the pass device's current against its source-gate and source-drain voltages, the
divider, the output capacitance and the supply feed-through. The dominant pole, the output pole
and the Miller zero come out of the model's node equations.

.. model table: written by doc/datasheet_table.tcl, do not edit by hand

Figures of the model bench in the CI run of make test at commit f54d8d0 (8 min 34 s and 60.4 core-minutes of CPU on 8 cores). They come from the model, with its
parameters taken from the extracted core at each corner.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - figure
     - tt_1v20_27c
     - ss_1v14_m40c
     - ff_1v32_105c
   * - output against load, largest difference from the extracted core (mV)
     - 0.001529
     - 0.005477
     - 0.06788
   * - phase margin, worst of 0.1 and 2 mA (deg)
     - 60.98
     - 61.72
     - 56.48
   * - dropout at 2 mA (mV)
     - 32.96
     - 36.29
     - 28.23
   * - supply rejection at 1 kHz, 2 mA, at the corner's vin (dB)
     - 60.47
     - 60.93
     - 53.58

.. end of model table

The specification holds the model's output against load within 5 mV of the transistors at
typical. The transistors in that comparison are the extracted core with phelio_cout in the
load bench's surroundings, swept from 0.1 to 2 mA. The model's phase margin and dropout are
also held to the specification's 50 degrees and 120 mV at every corner (own rows), which is how
the planted fault with a Miller capacitor of a tenth its size is caught. In the CI run the
loop bench on the whole macro with the extracted core gave 61.8, 63.8 and 57.6 degrees at tt, ss and ff (worst of 0.1 and
2 mA), and the dropout bench 34.0, 36.7 and 29.4 mV.

The model is meant for long records that the transistors would make too slow, such as system
simulations of the CDR supply. It covers en high only. It leaves out the test load and its
bleed, the comparators, the test mux, the power-down block and the wiring between blocks, and it
has no noise.

Sequencer
---------

phelio_seq is synthesised and routed with the kit's stock OpenROAD flow (flow/, ``make
flow-bench``) at 5 MHz with a 5 % derate, timed at the slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) standard-cell corners. In the CI run the flow bench synthesised 159 cells, 25 of them
flip-flops, and placed 185 instances with the flow's own buffers and tap cells on an
18402 um2 die. The worst setup slack is on the 10 ns bound that the constraints put on the
asynchronous rst_n and en. The worst clocked path (start to count[4]) has 97.64 ns of slack in
the flow's own final report.

.. sequencer table: written by doc/datasheet_table.tcl, do not edit by hand

Figures of the logic and flow benches in the CI run of make test at commit f54d8d0 (8 min 34 s and 60.4 core-minutes of CPU on 8 cores). The first two come from the
RTL in Icarus, the others from the routed layout in OpenROAD.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - figure
     - value
     - limit
   * - failed checks in the testbench
     - 0
     - 0
   * - outputs unknown after reset
     - 0
     - 0
   * - worst setup slack, slow and fast, 5 % derate (ns)
     - 9.177
     - 0 min
   * - worst hold slack, slow and fast, 5 % derate (ns)
     - 0.1067
     - 0 min
   * - routing and antenna violations
     - 0
     - 0

.. end of sequencer table

Layout
------

The core is drawn in Magic from the kit's device generators and measures 200 x 92 um
(18400 um2, the area of the drawn layout that ``signoff run signoff/phelio_core.toml`` reported in
the CI run). The error amplifier's input pair is common-centroid over two rows, its mirrors are
interdigitated, the divider's units sit between dummies, the pass device is a 40-finger array and
the Miller capacitor sits beside it as nine 21 um MIM units. The divider's top is taken from the
vout pin on its own wire. DRC is clean in the kit's deck and LVS matches
(``signoff run signoff/phelio_core.toml`` in the CI run). The output capacitor, the test load,
the comparators, the mux and the power-down block are not drawn yet.

.. figure:: phelio_core_layout.png

   The drawn core (``make layout-png``, from the GDS that ``make layout`` writes).
