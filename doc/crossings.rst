Crossings
=========

On 2026-12-25 the shortest bench of each block was run once, outside CI, at the crossings of the
specification's ranges, by `make crossings` in 56 minutes. This file was written from that run by
doc/crossings.tcl. The core is simulated from its extracted layout and every other block from its
schematic, which is what signoff's verdict 'met on the schematic' means.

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

   "core", "load", "ss, 1.14 V, -40 C", "0.0545 mV at ss_1v14_m40c", "vout_accuracy, at most 30", "met on the schematic", "build/crossings/load.slow_cold, 7 s"
   "core", "loop", "ss, 1.14 V, -40 C", "63.76 deg at ss_1v14_m40c iload=0.0001", "phase_margin, at least 50", "met on the schematic", "build/crossings/loop.slow_cold, 21 s"
   "core", "loop", "ss, 1.14 V, -40 C", "63.79 deg at ss_1v14_m40c iload=0.0001 msel=2", "mux_phase_margin, at least 50", "met on the schematic", "build/crossings/loop.slow_cold, 21 s"
   "core", "loop", "ss, 1.14 V, -40 C", "31.77 deg at ss_1v14_m40c iload=0", "loop_zero_load, at least 25", "met on the schematic", "build/crossings/loop.slow_cold, 21 s"
   "test load", "tload", "ss, 1.14 V, -40 C", "0.1176 mA at ss_1v14_m40c vload=0.95", "tload_code1, at least 0.1", "met on the schematic", "build/crossings/tload.slow_cold, 16 s"
   "test load", "tload", "ss, 1.14 V, -40 C", "1.838 mA at ss_1v14_m40c vload=1.05", "tload_code15, at most 2", "met on the schematic", "build/crossings/tload.slow_cold, 16 s"
   "test load", "tload", "ss, 1.14 V, -40 C", "1.838 mA at ss_1v14_m40c temp=-40 vload=1.05", "tload_code15_ff_cold, at most 2", "met on the schematic", "build/crossings/tload.slow_cold, 16 s"
   "test load", "tload", "ss, 1.14 V, -40 C", "0.1206 mA at ss_1v14_m40c vload=1.0", "tload_lsb_typ, at least 0.119, at most 0.131", "met on the schematic", "build/crossings/tload.slow_cold, 16 s"
   "test load", "tload", "ss, 1.14 V, -40 C", "1.839 mA at ss_1v14_m40c vload=1.05", "tload_peak, at most 2", "met on the schematic", "build/crossings/tload.slow_cold, 16 s"
   "comparators", "cmp", "ss, 1.14 V, -40 C", "0.5 mV at ss_1v14_m40c", "cmp_trip, at most 3", "met on the schematic", "build/crossings/cmp.slow_cold, 26 s"
   "comparators", "cmp", "ss, 1.14 V, -40 C", "0.1573 mV at ss_1v14_m40c", "cmp_kickback, at most 2", "met on the schematic", "build/crossings/cmp.slow_cold, 26 s"
   "comparators", "cmp", "ss, 1.14 V, -40 C", "5.15 ns at ss_1v14_m40c", "cmp_decision_time, at most 20", "met on the schematic", "build/crossings/cmp.slow_cold, 26 s"
   "test mux", "mux", "ss, 1.14 V, -40 C", "8.159 mV at ss_1v14_m40c", "mux_glitch, at most 30", "met on the schematic", "build/crossings/mux.slow_cold, 404 s"
   "power-down", "pd", "ss, 1.14 V, -40 C", "0.01124 uA at ss_1v14_m40c iload=0.0001", "pd_off_current, at most 1", "met on the schematic", "build/crossings/pd.slow_cold, 175 s"
   "power-down", "pd", "ss, 1.14 V, -40 C", "0.01124 uA at ss_1v14_m40c iload=0.0001", "pd_off_current_hot, at most 10", "met on the schematic", "build/crossings/pd.slow_cold, 175 s"
   "power-down", "pd", "ss, 1.14 V, -40 C", "34.06 mV at ss_1v14_m40c iload=0.0001", "pd_ramp, at most 100", "met on the schematic", "build/crossings/pd.slow_cold, 175 s"
   "power-down", "pd", "ss, 1.14 V, -40 C", "2.481 us at ss_1v14_m40c iload=0.002", "pd_start, at most 20", "met on the schematic", "build/crossings/pd.slow_cold, 175 s"
   "power-down", "pd", "ss, 1.14 V, -40 C", "22.65 mV at ss_1v14_m40c iload=0.0001", "pd_overshoot, at most 100", "met on the schematic", "build/crossings/pd.slow_cold, 175 s"
   "power-down", "pd", "ss, 1.14 V, -40 C", "2.068 mA at ss_1v14_m40c iload=0.002", "pd_peak_current, at most 5", "met on the schematic", "build/crossings/pd.slow_cold, 175 s"
   "power-down", "pd", "ss, 1.14 V, -40 C", "1.212 us at ss_1v14_m40c iload=0.0001", "pd_discharge, at most 50", "met on the schematic", "build/crossings/pd.slow_cold, 175 s"
   "core", "load", "ff, 1.14 V, 105 C", "2.058 mV at ff_1v32_105c vdd=1.14", "vout_accuracy, at most 30", "met on the schematic", "build/crossings/load.fast_hot_low, 8 s"
   "core", "loop", "ff, 1.14 V, 105 C", "60.13 deg at ff_1v32_105c iload=0.0001 vdd=1.14", "phase_margin, at least 50", "met on the schematic", "build/crossings/loop.fast_hot_low, 21 s"
   "core", "loop", "ff, 1.14 V, 105 C", "60.23 deg at ff_1v32_105c iload=0.0001 msel=1 vdd=1.14", "mux_phase_margin, at least 50", "met on the schematic", "build/crossings/loop.fast_hot_low, 21 s"
   "core", "loop", "ff, 1.14 V, 105 C", "32.3 deg at ff_1v32_105c iload=0 vdd=1.14", "loop_zero_load, at least 25", "met on the schematic", "build/crossings/loop.fast_hot_low, 21 s"
   "test load", "tload", "ff, 1.14 V, 105 C", "0.1193 mA at ff_1v32_105c vdd=1.14 vload=0.95", "tload_code1, at least 0.1", "met on the schematic", "build/crossings/tload.fast_hot_low, 19 s"
   "test load", "tload", "ff, 1.14 V, 105 C", "1.826 mA at ff_1v32_105c vdd=1.14 vload=1.05", "tload_code15, at most 2", "met on the schematic", "build/crossings/tload.fast_hot_low, 19 s"
   "test load", "tload", "ff, 1.14 V, 105 C", "1.975 mA at ff_1v32_105c temp=-40 vdd=1.14 vload=1.05", "tload_code15_ff_cold, at most 2", "met on the schematic", "build/crossings/tload.fast_hot_low, 19 s"
   "test load", "tload", "ff, 1.14 V, 105 C", "0.1212 mA at ff_1v32_105c vdd=1.14 vload=1.0", "tload_lsb_typ, at least 0.119, at most 0.131", "met on the schematic", "build/crossings/tload.fast_hot_low, 19 s"
   "test load", "tload", "ff, 1.14 V, 105 C", "1.827 mA at ff_1v32_105c vdd=1.14 vload=1.05", "tload_peak, at most 2", "met on the schematic", "build/crossings/tload.fast_hot_low, 19 s"
   "comparators", "cmp", "ff, 1.14 V, 105 C", "0.5 mV at ff_1v32_105c vdd=1.14", "cmp_trip, at most 3", "met on the schematic", "build/crossings/cmp.fast_hot_low, 28 s"
   "comparators", "cmp", "ff, 1.14 V, 105 C", "0.1381 mV at ff_1v32_105c vdd=1.14", "cmp_kickback, at most 2", "met on the schematic", "build/crossings/cmp.fast_hot_low, 28 s"
   "comparators", "cmp", "ff, 1.14 V, 105 C", "7.958 ns at ff_1v32_105c vdd=1.14", "cmp_decision_time, at most 20", "met on the schematic", "build/crossings/cmp.fast_hot_low, 28 s"
   "test mux", "mux", "ff, 1.14 V, 105 C", "8.132 mV at ff_1v32_105c vdd=1.14", "mux_glitch, at most 30", "met on the schematic", "build/crossings/mux.fast_hot_low, 490 s"
   "power-down", "pd", "ff, 1.14 V, 105 C", "1.778 uA at ff_1v32_105c iload=0.0001 vdd=1.14", "pd_off_current, at most 1", "missed on the schematic", "build/crossings/pd.fast_hot_low, 176 s"
   "power-down", "pd", "ff, 1.14 V, 105 C", "1.778 uA at ff_1v32_105c iload=0.0001 vdd=1.14", "pd_off_current_hot, at most 10", "met on the schematic", "build/crossings/pd.fast_hot_low, 176 s"
   "power-down", "pd", "ff, 1.14 V, 105 C", "34.44 mV at ff_1v32_105c iload=0.0001 vdd=1.14", "pd_ramp, at most 100", "met on the schematic", "build/crossings/pd.fast_hot_low, 176 s"
   "power-down", "pd", "ff, 1.14 V, 105 C", "1.411 us at ff_1v32_105c iload=0.002 vdd=1.14", "pd_start, at most 20", "met on the schematic", "build/crossings/pd.fast_hot_low, 176 s"
   "power-down", "pd", "ff, 1.14 V, 105 C", "25.53 mV at ff_1v32_105c iload=0.0001 vdd=1.14", "pd_overshoot, at most 100", "met on the schematic", "build/crossings/pd.fast_hot_low, 176 s"
   "power-down", "pd", "ff, 1.14 V, 105 C", "2.061 mA at ff_1v32_105c iload=0.002 vdd=1.14", "pd_peak_current, at most 5", "met on the schematic", "build/crossings/pd.fast_hot_low, 176 s"
   "power-down", "pd", "ff, 1.14 V, 105 C", "0.9541 us at ff_1v32_105c iload=0.0001 vdd=1.14", "pd_discharge, at most 50", "met on the schematic", "build/crossings/pd.fast_hot_low, 176 s"
   "core", "load", "ff, 1.32 V, -40 C", "0.2037 mV at ff_1v32_105c temp=-40.0", "vout_accuracy, at most 30", "met on the schematic", "build/crossings/load.fast_cold_high, 7 s"
   "core", "loop", "ff, 1.32 V, -40 C", "56.72 deg at ff_1v32_105c iload=0.0001 temp=-40.0", "phase_margin, at least 50", "met on the schematic", "build/crossings/loop.fast_cold_high, 23 s"
   "core", "loop", "ff, 1.32 V, -40 C", "56.73 deg at ff_1v32_105c iload=0.0001 msel=2 temp=-40.0", "mux_phase_margin, at least 50", "met on the schematic", "build/crossings/loop.fast_cold_high, 23 s"
   "core", "loop", "ff, 1.32 V, -40 C", "24.84 deg at ff_1v32_105c iload=0 temp=-40.0", "loop_zero_load, at least 25", "missed on the schematic", "build/crossings/loop.fast_cold_high, 23 s"
   "test load", "tload", "ff, 1.32 V, -40 C", "0.127 mA at ff_1v32_105c temp=-40.0 vload=0.95", "tload_code1, at least 0.1", "met on the schematic", "build/crossings/tload.fast_cold_high, 15 s"
   "test load", "tload", "ff, 1.32 V, -40 C", "1.975 mA at ff_1v32_105c temp=-40.0 vload=1.05", "tload_code15, at most 2", "met on the schematic", "build/crossings/tload.fast_cold_high, 15 s"
   "test load", "tload", "ff, 1.32 V, -40 C", "1.975 mA at ff_1v32_105c temp=-40.0 vload=1.05", "tload_code15_ff_cold, at most 2", "met on the schematic", "build/crossings/tload.fast_cold_high, 15 s"
   "test load", "tload", "ff, 1.32 V, -40 C", "0.1298 mA at ff_1v32_105c temp=-40.0 vload=1.0", "tload_lsb_typ, at least 0.119, at most 0.131", "met on the schematic", "build/crossings/tload.fast_cold_high, 15 s"
   "test load", "tload", "ff, 1.32 V, -40 C", "1.975 mA at ff_1v32_105c temp=-40.0 vload=1.05", "tload_peak, at most 2", "met on the schematic", "build/crossings/tload.fast_cold_high, 15 s"
   "comparators", "cmp", "ff, 1.32 V, -40 C", "0.5 mV at ff_1v32_105c temp=-40.0", "cmp_trip, at most 3", "met on the schematic", "build/crossings/cmp.fast_cold_high, 30 s"
   "comparators", "cmp", "ff, 1.32 V, -40 C", "0.2109 mV at ff_1v32_105c temp=-40.0", "cmp_kickback, at most 2", "met on the schematic", "build/crossings/cmp.fast_cold_high, 30 s"
   "comparators", "cmp", "ff, 1.32 V, -40 C", "3.246 ns at ff_1v32_105c temp=-40.0", "cmp_decision_time, at most 20", "met on the schematic", "build/crossings/cmp.fast_cold_high, 30 s"
   "test mux", "mux", "ff, 1.32 V, -40 C", "8.167 mV at ff_1v32_105c temp=-40.0", "mux_glitch, at most 30", "met on the schematic", "build/crossings/mux.fast_cold_high, 375 s"
   "power-down", "pd", "ff, 1.32 V, -40 C", "0.06371 uA at ff_1v32_105c iload=0.0001 temp=-40.0", "pd_off_current, at most 1", "met on the schematic", "build/crossings/pd.fast_cold_high, 175 s"
   "power-down", "pd", "ff, 1.32 V, -40 C", "0.06371 uA at ff_1v32_105c iload=0.0001 temp=-40.0", "pd_off_current_hot, at most 10", "met on the schematic", "build/crossings/pd.fast_cold_high, 175 s"
   "power-down", "pd", "ff, 1.32 V, -40 C", "34.15 mV at ff_1v32_105c iload=0.0001 temp=-40.0", "pd_ramp, at most 100", "met on the schematic", "build/crossings/pd.fast_cold_high, 175 s"
   "power-down", "pd", "ff, 1.32 V, -40 C", "1.561 us at ff_1v32_105c iload=0.002 temp=-40.0", "pd_start, at most 20", "met on the schematic", "build/crossings/pd.fast_cold_high, 175 s"
   "power-down", "pd", "ff, 1.32 V, -40 C", "30.17 mV at ff_1v32_105c iload=0.0001 temp=-40.0", "pd_overshoot, at most 100", "met on the schematic", "build/crossings/pd.fast_cold_high, 175 s"
   "power-down", "pd", "ff, 1.32 V, -40 C", "2.082 mA at ff_1v32_105c iload=0.002 temp=-40.0", "pd_peak_current, at most 5", "met on the schematic", "build/crossings/pd.fast_cold_high, 175 s"
   "power-down", "pd", "ff, 1.32 V, -40 C", "0.6088 us at ff_1v32_105c iload=0.0001 temp=-40.0", "pd_discharge, at most 50", "met on the schematic", "build/crossings/pd.fast_cold_high, 175 s"
   "core", "load", "ss, 1.14 V, -40 C, res and cap bcs", "0.08874 mV at ss_1v14_m40c_rcbcs", "vout_accuracy, at most 30", "met on the schematic", "build/crossings/load.slow_rc_bcs, 8 s"
   "core", "loop", "ss, 1.14 V, -40 C, res and cap bcs", "60.09 deg at ss_1v14_m40c_rcbcs iload=0.0001", "phase_margin, at least 50", "met on the schematic", "build/crossings/loop.slow_rc_bcs, 72 s"
   "core", "loop", "ss, 1.14 V, -40 C, res and cap bcs", " deg at ", "mux_phase_margin, at least 50", "not measured", "build/crossings/loop.slow_rc_bcs, 72 s"
   "core", "loop", "ss, 1.14 V, -40 C, res and cap bcs", "29.41 deg at ss_1v14_m40c_rcbcs iload=0", "loop_zero_load, at least 25", "met on the schematic", "build/crossings/loop.slow_rc_bcs, 72 s"
   "test load", "tload", "ss, 1.14 V, -40 C, res and cap bcs", "0.1176 mA at ss_1v14_m40c_rcbcs vload=0.95", "tload_code1, at least 0.1", "met on the schematic", "build/crossings/tload.slow_rc_bcs, 19 s"
   "test load", "tload", "ss, 1.14 V, -40 C, res and cap bcs", "1.839 mA at ss_1v14_m40c_rcbcs vload=1.05", "tload_code15, at most 2", "met on the schematic", "build/crossings/tload.slow_rc_bcs, 19 s"
   "test load", "tload", "ss, 1.14 V, -40 C, res and cap bcs", "1.839 mA at ss_1v14_m40c_rcbcs temp=-40 vload=1.05", "tload_code15_ff_cold, at most 2", "met on the schematic", "build/crossings/tload.slow_rc_bcs, 19 s"
   "test load", "tload", "ss, 1.14 V, -40 C, res and cap bcs", "0.1206 mA at ss_1v14_m40c_rcbcs vload=1.0", "tload_lsb_typ, at least 0.119, at most 0.131", "met on the schematic", "build/crossings/tload.slow_rc_bcs, 19 s"
   "test load", "tload", "ss, 1.14 V, -40 C, res and cap bcs", "1.839 mA at ss_1v14_m40c_rcbcs vload=1.05", "tload_peak, at most 2", "met on the schematic", "build/crossings/tload.slow_rc_bcs, 19 s"
   "comparators", "cmp", "ss, 1.14 V, -40 C, res and cap bcs", "0.5 mV at ss_1v14_m40c_rcbcs", "cmp_trip, at most 3", "met on the schematic", "build/crossings/cmp.slow_rc_bcs, 31 s"
   "comparators", "cmp", "ss, 1.14 V, -40 C, res and cap bcs", "0.1439 mV at ss_1v14_m40c_rcbcs", "cmp_kickback, at most 2", "met on the schematic", "build/crossings/cmp.slow_rc_bcs, 31 s"
   "comparators", "cmp", "ss, 1.14 V, -40 C, res and cap bcs", "4.77 ns at ss_1v14_m40c_rcbcs", "cmp_decision_time, at most 20", "met on the schematic", "build/crossings/cmp.slow_rc_bcs, 31 s"
   "test mux", "mux", "ss, 1.14 V, -40 C, res and cap bcs", "8.163 mV at ss_1v14_m40c_rcbcs", "mux_glitch, at most 30", "met on the schematic", "build/crossings/mux.slow_rc_bcs, 393 s"
   "power-down", "pd", "ss, 1.14 V, -40 C, res and cap bcs", "0.0112 uA at ss_1v14_m40c_rcbcs iload=0.0001", "pd_off_current, at most 1", "met on the schematic", "build/crossings/pd.slow_rc_bcs, 173 s"
   "power-down", "pd", "ss, 1.14 V, -40 C, res and cap bcs", "0.0112 uA at ss_1v14_m40c_rcbcs iload=0.0001", "pd_off_current_hot, at most 10", "met on the schematic", "build/crossings/pd.slow_rc_bcs, 173 s"
   "power-down", "pd", "ss, 1.14 V, -40 C, res and cap bcs", "31.41 mV at ss_1v14_m40c_rcbcs iload=0.0001", "pd_ramp, at most 100", "met on the schematic", "build/crossings/pd.slow_rc_bcs, 173 s"
   "power-down", "pd", "ss, 1.14 V, -40 C, res and cap bcs", "1.87 us at ss_1v14_m40c_rcbcs iload=0.002", "pd_start, at most 20", "met on the schematic", "build/crossings/pd.slow_rc_bcs, 173 s"
   "power-down", "pd", "ss, 1.14 V, -40 C, res and cap bcs", "26.68 mV at ss_1v14_m40c_rcbcs iload=0.0001", "pd_overshoot, at most 100", "met on the schematic", "build/crossings/pd.slow_rc_bcs, 173 s"
   "power-down", "pd", "ss, 1.14 V, -40 C, res and cap bcs", "2.065 mA at ss_1v14_m40c_rcbcs iload=0.002", "pd_peak_current, at most 5", "met on the schematic", "build/crossings/pd.slow_rc_bcs, 173 s"
   "power-down", "pd", "ss, 1.14 V, -40 C, res and cap bcs", "0.7924 us at ss_1v14_m40c_rcbcs iload=0.0001", "pd_discharge, at most 50", "met on the schematic", "build/crossings/pd.slow_rc_bcs, 173 s"
   "core", "load", "ff, 1.32 V, 105 C, res and cap wcs", "1.015 mV at ff_1v32_105c_rcwcs", "vout_accuracy, at most 30", "met on the schematic", "build/crossings/load.fast_rc_wcs, 7 s"
   "core", "loop", "ff, 1.32 V, 105 C, res and cap wcs", "61.94 deg at ff_1v32_105c_rcwcs iload=0.0001", "phase_margin, at least 50", "met on the schematic", "build/crossings/loop.fast_rc_wcs, 24 s"
   "core", "loop", "ff, 1.32 V, 105 C, res and cap wcs", "61.94 deg at ff_1v32_105c_rcwcs iload=0.0001 msel=2", "mux_phase_margin, at least 50", "met on the schematic", "build/crossings/loop.fast_rc_wcs, 24 s"
   "core", "loop", "ff, 1.32 V, 105 C, res and cap wcs", "32.96 deg at ff_1v32_105c_rcwcs iload=0", "loop_zero_load, at least 25", "met on the schematic", "build/crossings/loop.fast_rc_wcs, 24 s"
   "test load", "tload", "ff, 1.32 V, 105 C, res and cap wcs", "0.1192 mA at ff_1v32_105c_rcwcs vload=0.95", "tload_code1, at least 0.1", "met on the schematic", "build/crossings/tload.fast_rc_wcs, 25 s"
   "test load", "tload", "ff, 1.32 V, 105 C, res and cap wcs", "1.826 mA at ff_1v32_105c_rcwcs vload=1.05", "tload_code15, at most 2", "met on the schematic", "build/crossings/tload.fast_rc_wcs, 25 s"
   "test load", "tload", "ff, 1.32 V, 105 C, res and cap wcs", "1.974 mA at ff_1v32_105c_rcwcs temp=-40 vload=1.05", "tload_code15_ff_cold, at most 2", "met on the schematic", "build/crossings/tload.fast_rc_wcs, 25 s"
   "test load", "tload", "ff, 1.32 V, 105 C, res and cap wcs", "0.1212 mA at ff_1v32_105c_rcwcs vload=1.0", "tload_lsb_typ, at least 0.119, at most 0.131", "met on the schematic", "build/crossings/tload.fast_rc_wcs, 25 s"
   "test load", "tload", "ff, 1.32 V, 105 C, res and cap wcs", "1.827 mA at ff_1v32_105c_rcwcs vload=1.05", "tload_peak, at most 2", "met on the schematic", "build/crossings/tload.fast_rc_wcs, 25 s"
   "comparators", "cmp", "ff, 1.32 V, 105 C, res and cap wcs", "0.5 mV at ff_1v32_105c_rcwcs", "cmp_trip, at most 3", "met on the schematic", "build/crossings/cmp.fast_rc_wcs, 36 s"
   "comparators", "cmp", "ff, 1.32 V, 105 C, res and cap wcs", "0.9009 mV at ff_1v32_105c_rcwcs", "cmp_kickback, at most 2", "met on the schematic", "build/crossings/cmp.fast_rc_wcs, 36 s"
   "comparators", "cmp", "ff, 1.32 V, 105 C, res and cap wcs", "6.909 ns at ff_1v32_105c_rcwcs", "cmp_decision_time, at most 20", "met on the schematic", "build/crossings/cmp.fast_rc_wcs, 36 s"
   "test mux", "mux", "ff, 1.32 V, 105 C, res and cap wcs", "8.12 mV at ff_1v32_105c_rcwcs", "mux_glitch, at most 30", "met on the schematic", "build/crossings/mux.fast_rc_wcs, 388 s"
   "power-down", "pd", "ff, 1.32 V, 105 C, res and cap wcs", "2.049 uA at ff_1v32_105c_rcwcs iload=0.0001", "pd_off_current, at most 1", "missed on the schematic", "build/crossings/pd.fast_rc_wcs, 161 s"
   "power-down", "pd", "ff, 1.32 V, 105 C, res and cap wcs", "2.049 uA at ff_1v32_105c_rcwcs iload=0.0001", "pd_off_current_hot, at most 10", "met on the schematic", "build/crossings/pd.fast_rc_wcs, 161 s"
   "power-down", "pd", "ff, 1.32 V, 105 C, res and cap wcs", "41.93 mV at ff_1v32_105c_rcwcs iload=0.0001", "pd_ramp, at most 100", "met on the schematic", "build/crossings/pd.fast_rc_wcs, 161 s"
   "power-down", "pd", "ff, 1.32 V, 105 C, res and cap wcs", "1.79 us at ff_1v32_105c_rcwcs iload=0.002", "pd_start, at most 20", "met on the schematic", "build/crossings/pd.fast_rc_wcs, 161 s"
   "power-down", "pd", "ff, 1.32 V, 105 C, res and cap wcs", "24.31 mV at ff_1v32_105c_rcwcs iload=0.0001", "pd_overshoot, at most 100", "met on the schematic", "build/crossings/pd.fast_rc_wcs, 161 s"
   "power-down", "pd", "ff, 1.32 V, 105 C, res and cap wcs", "2.07 mA at ff_1v32_105c_rcwcs iload=0.002", "pd_peak_current, at most 5", "met on the schematic", "build/crossings/pd.fast_rc_wcs, 161 s"
   "power-down", "pd", "ff, 1.32 V, 105 C, res and cap wcs", "1.143 us at ff_1v32_105c_rcwcs iload=0.0001", "pd_discharge, at most 50", "met on the schematic", "build/crossings/pd.fast_rc_wcs, 161 s"

Misses
------

- power-down, pd bench, ff, 1.14 V, 105 C: 1.778 uA at ff_1v32_105c iload=0.0001 vdd=1.14 against pd_off_current, at most 1 (missed on the schematic).
- core, loop bench, ff, 1.32 V, -40 C: 24.84 deg at ff_1v32_105c iload=0 temp=-40.0 against loop_zero_load, at least 25 (missed on the schematic).
- core, loop bench, ss, 1.14 V, -40 C, res and cap bcs:  deg at  against mux_phase_margin, at least 50 (not measured).
- power-down, pd bench, ff, 1.32 V, 105 C, res and cap wcs: 2.049 uA at ff_1v32_105c_rcwcs iload=0.0001 against pd_off_current, at most 1 (missed on the schematic).
