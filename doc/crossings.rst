Crossings
=========

On 2026-12-25 the shortest bench of each block was run once, outside CI, at the crossings of the
specification's ranges, by `make crossings` in 29 minutes. This file was written from that run by
doc/crossings.tcl, and every figure comes from the schematic.

Each figure is the worst of its row at that crossing, and the verdict is the status that signoff
left in the run's spec/table.md. The rows that take mismatch samples (accuracy over 40 seeds and the
comparator offsets) were left out with `--samples 0`, so matching is judged at the sign-off corners
only. tload_lsb_typ holds at typical in sign-off, and here it shows how far the ratio moves.
tload_code15_ff_cold sets its own temperature of -40 C, which its place in the figure column shows.

=============== ======= ========= ============ =================
crossing        process supply    temperature  resistors and MIM
=============== ======= ========= ============ =================
slow_cold       ss      1.14 V    -40 C        as the process
fast_hot_low    ff      1.14 V    105 C        as the process
fast_cold_high  ff      1.32 V    -40 C        as the process
slow_rc_bcs     ss      1.14 V    -40 C        bcs
fast_rc_wcs     ff      1.32 V    105 C        wcs
=============== ======= ========= ============ =================

Results
-------

.. csv-table::
   :header: block, bench, crossing, figure, limit, verdict, run

   "core", "load", "ss, 1.14 V, -40 C", "0.05965 mV at ss_1v14_m40c", "vout_accuracy, at most 30", "met on the schematic", "build/crossings/load.slow_cold, 2 s"
   "core", "loop", "ss, 1.14 V, -40 C", "65.22 deg at ss_1v14_m40c iload=0.0001", "phase_margin, at least 50", "met on the schematic", "build/crossings/loop.slow_cold, 26 s"
   "core", "loop", "ss, 1.14 V, -40 C", "65.25 deg at ss_1v14_m40c iload=0.0001 msel=2", "mux_phase_margin, at least 50", "met on the schematic", "build/crossings/loop.slow_cold, 26 s"
   "test load", "tload", "ss, 1.14 V, -40 C", "0.1176 mA at ss_1v14_m40c vload=0.95", "tload_code1, at least 0.1", "met on the schematic", "build/crossings/tload.slow_cold, 45 s"
   "test load", "tload", "ss, 1.14 V, -40 C", "1.838 mA at ss_1v14_m40c vload=1.05", "tload_code15, at most 2", "met on the schematic", "build/crossings/tload.slow_cold, 45 s"
   "test load", "tload", "ss, 1.14 V, -40 C", "1.838 mA at ss_1v14_m40c temp=-40 vload=1.05", "tload_code15_ff_cold, at most 2", "met on the schematic", "build/crossings/tload.slow_cold, 45 s"
   "test load", "tload", "ss, 1.14 V, -40 C", "0.1206 mA at ss_1v14_m40c vload=1.0", "tload_lsb_typ, at least 0.119, at most 0.131", "met on the schematic", "build/crossings/tload.slow_cold, 45 s"
   "comparators", "cmp", "ss, 1.14 V, -40 C", "0.5 mV at ss_1v14_m40c", "cmp_trip, at most 3", "met on the schematic", "build/crossings/cmp.slow_cold, 38 s"
   "comparators", "cmp", "ss, 1.14 V, -40 C", "0.1573 mV at ss_1v14_m40c", "cmp_kickback, at most 2", "met on the schematic", "build/crossings/cmp.slow_cold, 38 s"
   "comparators", "cmp", "ss, 1.14 V, -40 C", "5.15 ns at ss_1v14_m40c", "cmp_decision_time, at most 20", "met on the schematic", "build/crossings/cmp.slow_cold, 38 s"
   "test mux", "mux", "ss, 1.14 V, -40 C", "8.161 mV at ss_1v14_m40c", "mux_glitch, at most 30", "met on the schematic", "build/crossings/mux.slow_cold, 222 s"
   "core", "load", "ff, 1.14 V, 105 C", "2.18 mV at ff_1v32_105c vdd=1.14", "vout_accuracy, at most 30", "met on the schematic", "build/crossings/load.fast_hot_low, 2 s"
   "core", "loop", "ff, 1.14 V, 105 C", "61.84 deg at ff_1v32_105c iload=0.0001 vdd=1.14", "phase_margin, at least 50", "met on the schematic", "build/crossings/loop.fast_hot_low, 20 s"
   "core", "loop", "ff, 1.14 V, 105 C", "61.94 deg at ff_1v32_105c iload=0.0001 msel=1 vdd=1.14", "mux_phase_margin, at least 50", "met on the schematic", "build/crossings/loop.fast_hot_low, 20 s"
   "test load", "tload", "ff, 1.14 V, 105 C", "0.1193 mA at ff_1v32_105c vdd=1.14 vload=0.95", "tload_code1, at least 0.1", "met on the schematic", "build/crossings/tload.fast_hot_low, 35 s"
   "test load", "tload", "ff, 1.14 V, 105 C", "1.827 mA at ff_1v32_105c vdd=1.14 vload=1.05", "tload_code15, at most 2", "met on the schematic", "build/crossings/tload.fast_hot_low, 35 s"
   "test load", "tload", "ff, 1.14 V, 105 C", "1.974 mA at ff_1v32_105c temp=-40 vdd=1.14 vload=1.05", "tload_code15_ff_cold, at most 2", "met on the schematic", "build/crossings/tload.fast_hot_low, 35 s"
   "test load", "tload", "ff, 1.14 V, 105 C", "0.1212 mA at ff_1v32_105c vdd=1.14 vload=1.0", "tload_lsb_typ, at least 0.119, at most 0.131", "met on the schematic", "build/crossings/tload.fast_hot_low, 35 s"
   "comparators", "cmp", "ff, 1.14 V, 105 C", "0.5 mV at ff_1v32_105c vdd=1.14", "cmp_trip, at most 3", "met on the schematic", "build/crossings/cmp.fast_hot_low, 40 s"
   "comparators", "cmp", "ff, 1.14 V, 105 C", "0.1381 mV at ff_1v32_105c vdd=1.14", "cmp_kickback, at most 2", "met on the schematic", "build/crossings/cmp.fast_hot_low, 40 s"
   "comparators", "cmp", "ff, 1.14 V, 105 C", "7.958 ns at ff_1v32_105c vdd=1.14", "cmp_decision_time, at most 20", "met on the schematic", "build/crossings/cmp.fast_hot_low, 40 s"
   "test mux", "mux", "ff, 1.14 V, 105 C", "8.134 mV at ff_1v32_105c vdd=1.14", "mux_glitch, at most 30", "met on the schematic", "build/crossings/mux.fast_hot_low, 248 s"
   "core", "load", "ff, 1.32 V, -40 C", "0.2088 mV at ff_1v32_105c temp=-40.0", "vout_accuracy, at most 30", "met on the schematic", "build/crossings/load.fast_cold_high, 2 s"
   "core", "loop", "ff, 1.32 V, -40 C", "58.61 deg at ff_1v32_105c iload=0.0001 temp=-40.0", "phase_margin, at least 50", "met on the schematic", "build/crossings/loop.fast_cold_high, 29 s"
   "core", "loop", "ff, 1.32 V, -40 C", "58.61 deg at ff_1v32_105c iload=0.0001 msel=2 temp=-40.0", "mux_phase_margin, at least 50", "met on the schematic", "build/crossings/loop.fast_cold_high, 29 s"
   "test load", "tload", "ff, 1.32 V, -40 C", "0.127 mA at ff_1v32_105c temp=-40.0 vload=0.95", "tload_code1, at least 0.1", "met on the schematic", "build/crossings/tload.fast_cold_high, 24 s"
   "test load", "tload", "ff, 1.32 V, -40 C", "1.974 mA at ff_1v32_105c temp=-40.0 vload=1.05", "tload_code15, at most 2", "met on the schematic", "build/crossings/tload.fast_cold_high, 24 s"
   "test load", "tload", "ff, 1.32 V, -40 C", "1.974 mA at ff_1v32_105c temp=-40.0 vload=1.05", "tload_code15_ff_cold, at most 2", "met on the schematic", "build/crossings/tload.fast_cold_high, 24 s"
   "test load", "tload", "ff, 1.32 V, -40 C", "0.1298 mA at ff_1v32_105c temp=-40.0 vload=1.0", "tload_lsb_typ, at least 0.119, at most 0.131", "met on the schematic", "build/crossings/tload.fast_cold_high, 24 s"
   "comparators", "cmp", "ff, 1.32 V, -40 C", "0.5 mV at ff_1v32_105c temp=-40.0", "cmp_trip, at most 3", "met on the schematic", "build/crossings/cmp.fast_cold_high, 35 s"
   "comparators", "cmp", "ff, 1.32 V, -40 C", "0.2109 mV at ff_1v32_105c temp=-40.0", "cmp_kickback, at most 2", "met on the schematic", "build/crossings/cmp.fast_cold_high, 35 s"
   "comparators", "cmp", "ff, 1.32 V, -40 C", "3.246 ns at ff_1v32_105c temp=-40.0", "cmp_decision_time, at most 20", "met on the schematic", "build/crossings/cmp.fast_cold_high, 35 s"
   "test mux", "mux", "ff, 1.32 V, -40 C", "8.169 mV at ff_1v32_105c temp=-40.0", "mux_glitch, at most 30", "met on the schematic", "build/crossings/mux.fast_cold_high, 272 s"
   "core", "load", "ss, 1.14 V, -40 C, res and cap bcs", "0.0942 mV at ss_1v14_m40c_rcbcs", "vout_accuracy, at most 30", "met on the schematic", "build/crossings/load.slow_rc_bcs, 3 s"
   "core", "loop", "ss, 1.14 V, -40 C, res and cap bcs", "62 deg at ss_1v14_m40c_rcbcs iload=0.0001", "phase_margin, at least 50", "met on the schematic", "build/crossings/loop.slow_rc_bcs, 32 s"
   "core", "loop", "ss, 1.14 V, -40 C, res and cap bcs", "62.03 deg at ss_1v14_m40c_rcbcs iload=0.0001 msel=2", "mux_phase_margin, at least 50", "met on the schematic", "build/crossings/loop.slow_rc_bcs, 32 s"
   "test load", "tload", "ss, 1.14 V, -40 C, res and cap bcs", "0.1176 mA at ss_1v14_m40c_rcbcs vload=0.95", "tload_code1, at least 0.1", "met on the schematic", "build/crossings/tload.slow_rc_bcs, 41 s"
   "test load", "tload", "ss, 1.14 V, -40 C, res and cap bcs", "1.838 mA at ss_1v14_m40c_rcbcs vload=1.05", "tload_code15, at most 2", "met on the schematic", "build/crossings/tload.slow_rc_bcs, 41 s"
   "test load", "tload", "ss, 1.14 V, -40 C, res and cap bcs", "1.838 mA at ss_1v14_m40c_rcbcs temp=-40 vload=1.05", "tload_code15_ff_cold, at most 2", "met on the schematic", "build/crossings/tload.slow_rc_bcs, 41 s"
   "test load", "tload", "ss, 1.14 V, -40 C, res and cap bcs", "0.1206 mA at ss_1v14_m40c_rcbcs vload=1.0", "tload_lsb_typ, at least 0.119, at most 0.131", "met on the schematic", "build/crossings/tload.slow_rc_bcs, 41 s"
   "comparators", "cmp", "ss, 1.14 V, -40 C, res and cap bcs", "0.5 mV at ss_1v14_m40c_rcbcs", "cmp_trip, at most 3", "met on the schematic", "build/crossings/cmp.slow_rc_bcs, 30 s"
   "comparators", "cmp", "ss, 1.14 V, -40 C, res and cap bcs", "0.1439 mV at ss_1v14_m40c_rcbcs", "cmp_kickback, at most 2", "met on the schematic", "build/crossings/cmp.slow_rc_bcs, 30 s"
   "comparators", "cmp", "ss, 1.14 V, -40 C, res and cap bcs", "4.77 ns at ss_1v14_m40c_rcbcs", "cmp_decision_time, at most 20", "met on the schematic", "build/crossings/cmp.slow_rc_bcs, 30 s"
   "test mux", "mux", "ss, 1.14 V, -40 C, res and cap bcs", "8.164 mV at ss_1v14_m40c_rcbcs", "mux_glitch, at most 30", "met on the schematic", "build/crossings/mux.slow_rc_bcs, 227 s"
   "core", "load", "ff, 1.32 V, 105 C, res and cap wcs", "1.146 mV at ff_1v32_105c_rcwcs", "vout_accuracy, at most 30", "met on the schematic", "build/crossings/load.fast_rc_wcs, 2 s"
   "core", "loop", "ff, 1.32 V, 105 C, res and cap wcs", "63.33 deg at ff_1v32_105c_rcwcs iload=0.0001", "phase_margin, at least 50", "met on the schematic", "build/crossings/loop.fast_rc_wcs, 28 s"
   "core", "loop", "ff, 1.32 V, 105 C, res and cap wcs", "63.34 deg at ff_1v32_105c_rcwcs iload=0.0001 msel=2", "mux_phase_margin, at least 50", "met on the schematic", "build/crossings/loop.fast_rc_wcs, 28 s"
   "test load", "tload", "ff, 1.32 V, 105 C, res and cap wcs", "0.1192 mA at ff_1v32_105c_rcwcs vload=0.95", "tload_code1, at least 0.1", "met on the schematic", "build/crossings/tload.fast_rc_wcs, 46 s"
   "test load", "tload", "ff, 1.32 V, 105 C, res and cap wcs", "1.827 mA at ff_1v32_105c_rcwcs vload=1.05", "tload_code15, at most 2", "met on the schematic", "build/crossings/tload.fast_rc_wcs, 46 s"
   "test load", "tload", "ff, 1.32 V, 105 C, res and cap wcs", "1.974 mA at ff_1v32_105c_rcwcs temp=-40 vload=1.05", "tload_code15_ff_cold, at most 2", "met on the schematic", "build/crossings/tload.fast_rc_wcs, 46 s"
   "test load", "tload", "ff, 1.32 V, 105 C, res and cap wcs", "0.1212 mA at ff_1v32_105c_rcwcs vload=1.0", "tload_lsb_typ, at least 0.119, at most 0.131", "met on the schematic", "build/crossings/tload.fast_rc_wcs, 46 s"
   "comparators", "cmp", "ff, 1.32 V, 105 C, res and cap wcs", "0.5 mV at ff_1v32_105c_rcwcs", "cmp_trip, at most 3", "met on the schematic", "build/crossings/cmp.fast_rc_wcs, 48 s"
   "comparators", "cmp", "ff, 1.32 V, 105 C, res and cap wcs", "0.9009 mV at ff_1v32_105c_rcwcs", "cmp_kickback, at most 2", "met on the schematic", "build/crossings/cmp.fast_rc_wcs, 48 s"
   "comparators", "cmp", "ff, 1.32 V, 105 C, res and cap wcs", "6.909 ns at ff_1v32_105c_rcwcs", "cmp_decision_time, at most 20", "met on the schematic", "build/crossings/cmp.fast_rc_wcs, 48 s"
   "test mux", "mux", "ff, 1.32 V, 105 C, res and cap wcs", "8.123 mV at ff_1v32_105c_rcwcs", "mux_glitch, at most 30", "met on the schematic", "build/crossings/mux.fast_rc_wcs, 247 s"

Misses
------

Every row was met at every crossing.
