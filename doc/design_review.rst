Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and read only the
requirements and the plan. They worked concrete cases by hand and reported the faults that they
could show. A second reading of the plan later added three more cases, and the review of the first
cut added the zero-load case. The power-down mode and the quiet self-test were read the same way
before they were built, which added the test-load kick and enable start-up cases and the minor ones
below the table, and so was the current limit, which added the two cases after those. Loop runs with
more capacitance on vout added the last case. Each case is kept here with the fix that went into the
design and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 32 8 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - StrongARM kickback onto fb. Each rising clock draws 10 to 19 fC from fb, which sits
       behind 80 kOhm (116 kOhm at ss, -40 C). fb dips by tens of millivolts during the
       decision, so the high comparator reads 0.86 V as below 0.84 V and a good part can read
       below 0.76 V.
     - serious
     - A static preamplifier, biased from ibias only while test_en is high, takes fb in each
       comparator. Only its output sees the StrongARM.
     - cmp bench (trip point within 3 mV of the level with fb through the divider's Thevenin
       resistance, own row cmp_trip). selftest prints fb_min_mv and fb_max_mv over the judging
       clocks.
   * - The test mux puts the tester's pin in the loop. With fb or gate selected, the 10 to
       20 pF pin adds a pole far below the unity-gain frequency, and selecting the gate with
       the pin still charged pulls the gate down and vout up to vin.
     - serious
     - vout, fb and gate each reach atest through series rhigh (200 kOhm, 10 MOhm and 2 MOhm)
       and a transmission gate, so a pin at 0 V or 1.0 V moves vout by 9.6 mV at most (mux bench
       in the CI run at 6d68fe1, extracted core). msel is decoded break-before-make.
     - loop bench with msel at 01, 10 and 11 and the ESD pair plus 20 pF on atest, at 0.1 and
       2 mA (own rows mux_phase_margin). mux bench (own row mux_glitch).
   * - The self-test's first code of 0 leaves only the divider as load, where the loop has
       15 degrees of margin or less and rings while it is judged. Code 15 with a high LSB
       exceeds the specified 2 mA.
     - serious
     - The sequencer raises test_en with tl at 1 and steps 1, 2, 4, 8, 15. The self-test runs
       with no external load. The LSB is held between 100 and 133 uA at every corner.
     - tload bench (own rows tload_code1 and tload_code15). The selftest bench has no load on
       vout but the test load.
   * - The phase budget left out the fb pole and named the wrong worst corner. At ss, -40 C the
       divider is 1.45 times its typical value, which puts a pole near 10 MHz on fb.
     - serious
     - A cap_cmim across the top divider unit, about four times the capacitance on fb, makes
       the divider flat with frequency. The fb node is counted in the loop budget.
     - phase_margin at every corner and load, on the whole macro so that the comparators and
       the mux load fb.
   * - Start-up overshoot. While vin ramps, the EA holds the gate low and vout follows vin. Once
       vout passes 1.0 V the weak-inversion EA slews the gate slowly and vout peaks at 1.09 to
       1.15 V.
     - minor
     - vout never exceeds vin and the loads are rated for vin. The overshoot is printed at every
       corner with a design target of 150 mV.
     - powerup prints overshoot_mv at every corner.
   * - The divider's mismatch is 2.8 mV sigma at vout with 0.5 um units, not 1 mV.
     - minor
     - Divider units 1 um wide, carried in the accuracy budget.
     - vout_accuracy_mismatch, 40 seeds at every corner.
   * - Selecting fb from 00 with the pin at 0 V draws 0.8 uA through 1 MOhm, which flows through
       the 100 kOhm top unit and lifts vout by 80 mV for about 20 us. The mux bench first
       charged the pin through vout, so fb never met a pin at 0 V.
     - serious
     - fb reaches the pin through about 10 MOhm. The mux bench selects each input straight from
       00 with the pin at 0 V and at 1.0 V.
     - mux bench (own row mux_glitch).
   * - A wiring fault that fed flag_hi to both sequencer inputs would still pass both locked
       self-test rows, while a part whose output sags to 0.90 V would pass its self-test.
     - serious
     - The selftest bench also runs with the reference lowered by 60 mV and must report fail
       after a whole run.
     - own rows selftest_catches_low_ref and selftest_done_low_ref.
   * - With no load on vout but the divider's 2 uA, the output pole falls below the loop's
       unity-gain frequency and the margin is -17 degrees at ss, -40 C (loop bench at iload=0,
       schematic). The tester leaves the part unloaded, and the self-test ends by dropping code
       15, after which vout ran in a 0.23 MHz limit cycle of 106 mV (selftest bench run past
       done at ss, -40 C, schematic).
     - serious
     - A 16 uA bleed on vout in the test load block, mirrored from the filtered bias, gives
       28.9 to 31.6 degrees at zero external load and costs no row. The quiescent current rises
       to 34.6 uA of the 40 uA allowed (both from the CI run, extracted core).
     - loop bench at iload=0, every corner (own row loop_zero_load). iq at typical.
   * - The binding rows are judged on the schematic core, so drawn wiring (for example 15 Ohm
       in the pass device's vin and vout paths, 30 mV of extra dropout at 2 mA) would go unseen.
     - serious
     - The core is drawn, and every bench of a binding row runs on its extracted netlist
       (capacitance extraction). The layout script computes the resistance of the pass
       device's straps and of the vin and vout buses from the drawn geometry, 1.45 Ohm with
       worst-case sheet resistance, which adds 2.9 mV to the dropout at 2 mA. The divider's
       top is taken from the vout pin on its own wire, so the vout bus sits inside the loop.
     - Every row of signoff/phelio.toml in the CI run, on the extracted core (design notes,
       Drawn core).
   * - Slow switch gates split the test load's kick cancellation. On the step from code 15 to 8
       the fast inverters put 133 fC on the filtered bias node at once, lifting it 16 to 25 mV
       while the slow switches still conduct, so all 15 units draw about 27 % more and the load
       jumps from 1.84 to about 2.3 mA, above the 2 mA range.
     - serious
     - Each kick capacitor is moved by its own slow stage, which starts from its switch gate, so
       the cancelling charge moves with the sink drains with opposite sign. The edge is set and
       measured on the load current.
     - tload bench, peak load current after each change of code and the kick on the filtered
       bias, every corner (own row tload_peak).
   * - With start tied to en, the sequencer raised test_en on the first edge after en while vout
       was still near 0 V. The bias takes 0.24 to 0.37 us to return and start-up 1.5 to 2 us at
       typical, so the first judgement at 3.2 us could read fail on a good part.
     - serious
     - en reaches the sequencer through a two-flop synchroniser, the sequencer holds off for
       100 clocks after en rises, and a start seen before or during the hold-off runs at its end.
     - selftest bench with en and start raised together (own row selftest_start_with_en). Logic
       bench cases for start with en, start during the hold-off and start while en is low.
   * - The limit's sense finger reads the pass device's saturation current. In dropout at ss,
       1.14 V, -40 C the pass device carries 2 mA in triode at 37 mV with its gate near 0.15 V,
       while a sense finger with its drain near ground reads 9 to 16 mA, so any limit under about
       9 mA trips in dropout and doubles the dropout.
     - serious
     - A common-gate pair holds the sense drain at vout, so the finger and the pass device see
       the same vsg and vsd in triode and in saturation. The pair's bias follows the sense
       current, which keeps it at equal density up to the limit (design notes, Current limit).
     - dropout and load rows at every corner with the limit in the extracted core. short bench
       (onset and settled current at every corner, own rows short_onset and short_current).
   * - The clamp is opposed by the EA until it sources the EA's whole 8 uA. With a sense ratio
       of 300 and a plain mirror it starts 2.4 mA below the limit and puts vout 18 mV low at
       2 mA (45 mV at 1.32 V).
     - serious
     - The clamp returns 8 times the sense current above its reference into the gate, so it
       overrides the EA within 1 uA of sense current, 0.2 mA of load at a ratio of 200. The onset
       is held at 3 mA or more and the settled short current at 4 to 10 mA.
     - short bench (own rows short_onset, short_current and short_current_ff_cold). Load rows at
       every corner and over 40 seeds.
   * - 100 pF of decoupling on vout gives 39 deg at 0.1 mA at ff, 1.32 V, -40 C
       (loop bench, extracted core).
     - serious
     - The datasheet bounds vout's added capacitance at 10 pF, which the loop bench carries.
     - phase_margin, mux_phase_margin, loop_zero_load

Minor cases from the same reading, each fixed before it was built:

- The gate pull-up is driven through a vin-domain buffer, on while en is low (pd bench, pd_ramp).
- With en low, vout sits at 0 V and the pass device leaks with the whole supply across it, about
  5 uA at ff, 105 C from drain-induced barrier lowering, so the current with en low is held to
  10 uA there and to 1 uA at typical and at ss, -40 C (pd bench, pd_off_current and
  pd_off_current_hot).
- en is filtered in phelio_pd, so that pulses under 100 ns are ignored (hand runs of phelio_pd
  alone at every process corner and the ends of the supply and temperature ranges).
- Each code of the ramp-down is held 8 clocks or more, because a slow edge needs that long
  (logic bench, and the selftest bench's vout_dev_mv, own row selftest_quiet).
- A fall of en during a run ends it with done high and pass low, so an en glitch can end a run
  but never pass a bad part (logic bench cases, and the selftest bench with en dropped in mid-run,
  own rows selftest_en_drop_done and selftest_en_drop_fails).
- When a short lands, the Miller capacitor drags the gate down and the pass device conducts tens
  of milliamperes for a few tens of nanoseconds before the clamp lifts the gate, so the short
  bench prints the peak current from vin as well as the settled one (peak_ma, printed only).
- The limit loop closes through the gate and is checked for ringing in an overload of 1.5 times
  the limit, also at ff, 1.32 V, -40 C, where the clamp's gain is highest (own rows
  short_overload_ring and short_overload_ring_ff_cold).
