Phelio datasheet
================

Phelio is a 1.000 V, 2 mA low-dropout regulator for the clock and data-recovery domain of an
optical-link transceiver, on IHP SG13G2 with sg13_lv devices only. It needs no external capacitor,
and vout may carry up to 10 pF of the CDR domain's own capacitance. It runs from the 1.2 V core
rail, which may sag to 1.14 V, and feeds the CDR and VCO bias with loads from 0.1 to 2 mA. A
self-test on the chip steps a known load and judges the output against a window, so a production
tester can check load regulation with a few digital pins and two reference levels instead of a
precision load.

The regulator is an NMOS-input symmetrical OTA driving a common-source PMOS pass device, with a 6 pF
MIM Miller capacitor from the output to the pass gate and a 50 pF MIM output capacitor. An rhigh
divider (one top unit to four bottom units, with a feed-forward capacitor across the top unit) feeds
0.8 V back against the 0.8 V reference, and a current limit senses the pass device with a finger of
its own and lifts its gate above about 6 mA. The self-test hardware adds a test load of four
binary-weighted NMOS sinks, two window comparators on the feedback node and an analog test mux. A
small SystemVerilog sequencer (phelio_seq) runs the test. An enable pin, en, powers the regulator
down to leakage and discharges its output.

Every figure in this datasheet names the run that made it and says whether it comes from the
extracted layout, the schematic or the Verilog-A model. "Extracted" means that the core (error
amplifier, pass device, Miller capacitor, divider and current limit) is simulated from its drawn
layout with wiring capacitance, while the output capacitor, the test load, the comparators and the
mux are schematics with estimated wire loads. "Schematic" means a bench of one undrawn block alone.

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
   * - capacitance on vout besides the 50 pF output capacitor
     -
     -
     - 10
     - pF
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

The load range starts at 0.1 mA because the output pole falls below the loop's unity-gain frequency
at lighter loads. A 16 uA bleed inside the test load keeps the loop stable with no load at all
(27.5 degrees of phase margin or more in the sign-off run's loop bench at zero load, on the
extracted core), so an unloaded part on the tester or after the self-test does not oscillate. Below
0.1 mA the margin is not held to the 50 degrees of the table below. The loop bench carries 10 pF on
vout besides the output capacitor, the most that the table above allows, so every phase margin of
the transistors in this datasheet is taken with it.

Electrical characteristics
--------------------------

The table gives each figure's least and greatest value over the three sign-off corners (tt,
1.20 V, 27 C; ss, 1.14 V, -40 C; ff, 1.32 V, 105 C), over the conditions listed, and over the 40
mismatch seeds where the condition says so. The typical value is the one at tt, 1.20 V, 27 C
without mismatch, the worst of its conditions. The tables are written by ``make
datasheet-table`` (doc/datasheet_table.tcl) from what each bench printed in the run that they
name, which the text calls the sign-off run.

.. electrical table: written by doc/datasheet_table.tcl, do not edit by hand

Figures from the CI run at commit dd24548 (17 min 43 s and 121.2 core-minutes of CPU on 8 cores).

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
     - 0.0004837
     - 0.1799
     - 1.681
     - 30 max
     - mV
     - extracted
   * - output error
     - 0.1 to 2 mA
     - 0.05446
     - 0.2703
     - 2.341
     - 30 max
     - mV
     - extracted
   * - output error, mismatch
     - 0.1 to 2 mA, 40 seeds at each corner
     - 0.09766
     - -
     - 10.38
     - 30 max
     - mV
     - extracted
   * - load regulation
     - 0.1 to 2 mA
     - 0.04043
     - 0.07213
     - 0.5086
     - 
     - mV/mA
     - extracted
   * - dropout
     - 2 mA
     - 30.06
     - 34.06
     - 36.73
     - 120 max (stretch 80)
     - mV
     - extracted
   * - phase margin
     - 0.1, 0.3, 1 and 2 mA
     - 55.66
     - 60.03
     - 79.05
     - 50 min
     - deg
     - extracted
   * - unity-gain frequency
     - 0.1, 0.3, 1 and 2 mA
     - 1.719
     - 1.962
     - 2.126
     - 
     - MHz
     - extracted
   * - phase margin, no external load
     - 16 uA bleed and divider only
     - 27.5
     - 27.5
     - 30.19
     - 25 min (own row)
     - deg
     - extracted
   * - phase margin, test mux on
     - vout, fb or gate on atest with 20 pF, 0.1 and 2 mA
     - 55.67
     - 60.03
     - 79.31
     - 50 min (own row)
     - deg
     - extracted
   * - undershoot
     - 0.1 to 2 mA in 1 us
     - 24.52
     - 31.19
     - 40.3
     - 100 max
     - mV
     - extracted
   * - overshoot
     - 2 to 0.1 mA in 1 us
     - 27.95
     - 34.89
     - 43.19
     - 
     - mV
     - extracted
   * - power-up overshoot
     - 1 mA, vin ramped in 10 us
     - 45.69
     - 55.57
     - 69.97
     - 
     - mV
     - extracted
   * - supply rejection
     - 1 kHz, 2 mA, vin 1.2 and 1.32 V
     - 47.84
     - 60.47
     - 64.81
     - 40 min
     - dB
     - extracted
   * - supply rejection
     - 1 MHz, 2 mA, vin 1.2 and 1.32 V
     - 5.115
     - 5.843
     - 7.388
     - 20 min (stretch)
     - dB
     - extracted
   * - quiescent current
     - test off, bench bias excluded
     - 37.84
     - 37.84
     - 37.84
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
     - 9.605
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
     - 800.9
     - 
     - mV
     - extracted
   * - 
     - highest over the judged clocks
     - 800.5
     - 800.5
     - 802.1
     - 
     - mV
     - extracted
   * - vout movement, self-test
     - good part, from start to 5 us after done
     - 8.449
     - 10.25
     - 10.25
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
   The unity-gain frequency is about 2 MHz. The sign-off run gave 60.0 degrees of phase margin at
   0.1 mA and 76.3 degrees at 2 mA at this corner.

.. figure:: plots/psrr.png

   Supply rejection at 2 mA from the 1.2 V rail (psrr bench). The rejection falls with the loop
   gain above a few kHz and is 5.1 to 6.7 dB at 1 MHz from this rail in the sign-off run, well short
   of the 20 dB stretch row.

.. figure:: plots/load_step.png

   Load step from 0.1 to 2 mA and back with 1 us edges (step bench). The sign-off run gave 31.2 mV
   of undershoot at typical and 40.3 mV at ff, 105 C.

.. figure:: plots/powerup.png

   Power-up with vin ramped from 0 to 1.2 V in 10 us at 1 mA (powerup bench). vout follows vin
   until the loop takes over. In the sign-off run it overshot by 56 mV at typical and stayed within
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

Figures of the power-down bench in the CI run at commit dd24548 (17 min 43 s and 121.2 core-minutes of CPU on 8 cores), at 0.1 and 2 mA, the worst of the two.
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
     - 0.03936
     - 0.01221
     - 2.135
     - 1 max (10 max at ff)
   * - vout peak while vin ramps with en low (mV)
     - 36.51
     - 33.93
     - 36.9
     - 100 max
   * - start, en rising to vout within 30 mV (us)
     - 1.84
     - 2.477
     - 1.369
     - 20 max
   * - overshoot at start (mV)
     - 23.94
     - 22.66
     - 29.83
     - 100 max
   * - peak current from vin at start (mA)
     - 2.092
     - 2.092
     - 2.098
     - 5 max
   * - discharge, en falling to vout below 0.1 V (us)
     - 0.9605
     - 1.209
     - 0.8321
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

Current limit
-------------

The core limits the current of its pass device, so a short on vout draws a few milliamperes from the
shared core rail instead of tens. A sense finger of the pass device, one two-hundredth of its width,
shares its gate and source, and a common-gate pair holds the finger's drain at vout, so the two
share their operating point in saturation and in dropout. Above 25 uA of sense current a clamp
returns eight times the excess into the pass gate, against the error amplifier, which can pull at
most 8 uA from it. The limit sets in near 4.1 to 4.4 mA with vout still at 1 V, and it rises to
about 6.3 mA with vout shorted, because the pass device then has the whole supply across it (table
below, extracted core). The load range ends at 2 mA. Apart from the 3.2 uA that the limit adds to
the quiescent current at typical, it moved no worst figure from 0.1 to 2 mA by more than 0.5 dB,
0.4 deg or 0.2 mV, except the output error over 40 seeds, whose mismatch draws changed with the new
devices (design notes, Current limit). These rows are the project's own.

.. current-limit table: written by doc/datasheet_table.tcl, do not edit by hand

Figures of the short bench in the CI run at commit dd24548 (17 min 43 s and 121.2 core-minutes of CPU on 8 cores), at 1 mA before the short. The core is its
extracted layout, the other blocks are schematics.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - figure
     - tt_1v20_27c
     - ss_1v14_m40c
     - ff_1v32_105c
     - ff_1v32_105c at -40 C
     - limit
   * - onset, vout 10 mV below its value at 1 mA (mA)
     - 4.275
     - 4.084
     - 4.335
     - 4.427
     - 3 min
   * - current from vin, vout shorted through 1 Ohm, settled (mA)
     - 6.331
     - 6.192
     - 6.281
     - 6.434
     - 4 to 10
   * - peak current from vin as the short lands (mA)
     - 55.78
     - 59
     - 55.04
     - 62.64
     - printed only
   * - recovery after release, vout within 30 mV (us)
     - 0.5775
     - 0.7029
     - 0.4743
     - 0.5132
     - 20 max
   * - overshoot after release (mV)
     - 16.01
     - 16.11
     - 21.86
     - 21.91
     - 100 max
   * - ring-back in an overload of 1.5 times the limit (mV)
     - 0.006405
     - 0.006125
     - 0.005133
     - 0.003791
     - 1 max

.. end of current-limit table

The short bench sweeps the CDR load from 0 to 15 mA at DC, and in a transient closes a 1 Ohm
short from vout to ground in 10 ns with 1 mA of load, holds it for 5 us and opens it. The onset
is the load at which vout has fallen 10 mV below its value at 1 mA. The settled current is the
mean current from vin over the last 2 us of the short. The peak comes in the first tens of
nanoseconds, while the Miller capacitor holds the gate below ground, and is printed only. The
overload steps the load from 1 mA to 1.5 times the current at the sweep's end, and the ring-back
is the largest rise of vout above its settled level after it first reaches it. The clock is held
low in both transients, which with the test off only gates the comparators.

.. figure:: plots/current_limit.png

   Output voltage against the CDR load's setting up to 15 mA at the three corners (short bench).
   Below 0.2 V the bench's load draws less than its setting, as a real load does, so vout comes
   to rest where the load line meets the limit.

Self-test
---------

The self-test runs with no external load on vout. A rising edge on start (sampled on clk) asks for a
run. The sequencer takes en through a two-flop synchroniser and holds off for 100 clocks (20 us at
5 MHz) after it rises, the regulator's start-up time, and after a reset. A start seen while en is
low or during the hold-off runs at the hold-off's end. start is sampled on clk without a
synchroniser, so it must change away from clk's rising edge, as a tester does on the falling edge. A
start tied to en, which has no relation to clk, can be lost, and done and pass then keep the last
run's verdict. The sequencer raises test_en with the load code tl at 1, so the loop always carries
at least one LSB (0.125 mA) while it is judged, and then steps tl through 1, 2, 4, 8 and 15. Each
code lasts 20 clocks. The first 16 clocks (3.2 us) let the loop settle after the step, and in the
last 4 both flags must be high. flag_lo is high while fb is above vlo, and flag_hi while fb is below
vhi, so the output must lie within 50 mV of 1.000 V. After code 15 the sequencer steps the code down
through 8, 4, 2 and 1, 8 clocks each and not judged, then drops test_en and tl together and raises
done, with pass high only if every judged flag was high. test_en is high for 132 clocks (26.4 us). A
start held high runs the test once. A start seen during a run is ignored, and rst_n stops a run at
once. The loads in the table are the test load bench's at typical in the sign-off run.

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
0.5 to 1.9 us (10 to 90 %, tload bench in the sign-off run, schematic), and the ramp-down leaves the
loop one LSB before test_en falls. vout
therefore stays close to 1.000 V through the whole run, and a system can run the self-test at
power-on with the CDR alive. The own row selftest_quiet holds vout within 50 mV of 1.000 V from
start until 5 us after done on a good part at every corner.

The comparators are biased and clocked only while test_en is high, and each has a static
preamplifier in front of its StrongARM latch, so that the latch's kickback never reaches fb. Their
input offset sigma over 10 mismatch seeds at typical is 1.76 mV for the low comparator and
1.03 mV for the high one (cmp bench in the sign-off run, schematic, as ``signoff run`` reports it).

The self-test catches an output that leaves the window at any code from 0.125 to 1.875 mA: a
weak or open pass device, a broken divider, an error amplifier that has lost its gain or gained
a large offset, and a reference or bias that is far off. It reports fail on a good part whose
reference is raised by 60 mV at every corner, and lowered by 60 mV at typical (selftest bench in
the sign-off run, extracted core). It cannot see errors smaller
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

The select is decoded break-before-make. The series resistors keep the tester's pin (ESD pair and
20 pF) out of the loop, so the phase margin stays above 50 degrees with any input selected, and a
pin left charged at 0 V or 1.0 V moves vout by less than 30 mV when it is selected (loop and mux
benches in the sign-off run, extracted core, own rows). Read fb and gate with a high-impedance
probe, because the series resistance divides against the tester's own load.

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

Figures of the model bench in the CI run at commit dd24548 (17 min 43 s and 121.2 core-minutes of CPU on 8 cores). They come from the model, with its
parameters taken from the extracted core at each corner.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - figure
     - tt_1v20_27c
     - ss_1v14_m40c
     - ff_1v32_105c
   * - output against load, largest difference from the extracted core (mV)
     - 0.0009849
     - 0.004924
     - 0.114
   * - phase margin, worst of 0.1 and 2 mA (deg)
     - 61.1
     - 62.15
     - 56.44
   * - dropout at 2 mA (mV)
     - 33
     - 36.31
     - 29.27
   * - supply rejection at 1 kHz, 2 mA, at the corner's vin (dB)
     - 60.45
     - 60.92
     - 54.09

.. end of model table

The specification holds the model's output against load within 5 mV of the transistors at typical.
The transistors in that comparison are the extracted core with phelio_cout in the load bench's
surroundings, swept from 0.1 to 2 mA. The model's phase margin and dropout are also held to the
specification's 50 degrees and 120 mV at every corner (own rows), which is how the planted fault
with a Miller capacitor of a tenth its size is caught. The model's loop carries 2 pF on vout, as the
load bench does. In the sign-off run the loop bench on the whole macro with the extracted core gave
60.0, 62.2 and 55.7 degrees at tt, ss and ff (worst of 0.1 and 2 mA), and the dropout bench 34.1,
36.7 and 30.1 mV.

The model is meant for long records that the transistors would make too slow, such as system
simulations of the CDR supply. It covers en high only. It leaves out the test load and its
bleed, the comparators, the test mux, the power-down block and the wiring between blocks, and it
has no noise. It has no current limit either, because the limit sets in above 4 mA and moves no
figure inside the load range. Loads above 2 mA need the transistors.

Sequencer
---------

phelio_seq is synthesised and routed with the kit's stock OpenROAD flow (flow/, ``make
flow-bench``) at 5 MHz with a 5 % derate, timed at the slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) standard-cell corners. In the sign-off run the flow bench synthesised 159 cells, 25 of them
flip-flops, and placed 185 instances with the flow's own buffers and tap cells on an
18402 um2 die. The worst setup slack is on the 10 ns bound that the constraints put on the
asynchronous rst_n and en. The worst clocked path (start to count[4]) has 97.64 ns of slack in
the flow's own final report.

.. sequencer table: written by doc/datasheet_table.tcl, do not edit by hand

Figures of the logic and flow benches in the CI run at commit dd24548 (17 min 43 s and 121.2 core-minutes of CPU on 8 cores). The first two come from the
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

The core is drawn in Magic from the kit's device generators and measures 200 x 92 um (18400 um2, the
area of the drawn layout that ``signoff run signoff/phelio_core.toml`` reported in the sign-off
run). The error amplifier's input pair is common-centroid over two rows, its mirrors are
interdigitated, the divider's units sit between dummies, the pass device is a 40-finger array and
the Miller capacitor sits beside it as nine 21 um MIM units. The divider's top is taken from the
vout pin on its own wire. The current limit's sense finger stands against the pass device's end in
the same orientation, on its vin strap and gate row, with the servo, the mirrors and the clamp in a
strip beside it over the capacitor's corner. DRC is clean in the kit's deck and LVS matches
(``signoff run signoff/phelio_core.toml`` in the sign-off run). The output capacitor, the test load,
the comparators, the mux and the power-down block are not drawn yet.

.. figure:: phelio_core_layout.png

   The drawn core (``make layout-png``, from the GDS that ``make layout`` writes).
