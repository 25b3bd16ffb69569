Crossings
=========

On 2026-12-26 the shortest bench of each block was run once, outside CI, at the crossings of the
specification's ranges, by `make crossings` in 26 minutes. This file was written from that run by
doc/crossings.tcl. The core is simulated from its extracted layout and every other block from its
schematic, which is what signoff's verdict 'met on the schematic' means.

Each figure is the worst of its row at that crossing, and the verdict is the status that signoff
left in the run's spec/table.md. The rows that take mismatch samples (accuracy over 40 seeds and the
comparator offsets) were left out with `--samples 0`, so matching is judged at the sign-off corners
only. tload_lsb_typ holds at typical in sign-off, and here it shows how far the ratio moves.
tload_code15_ff_cold, short_current_ff_cold and short_overload_ring_ff_cold set their own
temperature of -40 C, which their place in the figure column shows.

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

   "core", "load", "ss, 1.14 V, -40 C", "0.05446 mV at ss_1v14_m40c", "vout_accuracy, at most 30", "met on the schematic", "build/crossings/load.slow_cold, 5 s"
   "core", "loop", "ss, 1.14 V, -40 C", "62.19 deg at ss_1v14_m40c iload=0.0001", "phase_margin, at least 50", "met on the schematic", "build/crossings/loop.slow_cold, 11 s"
   "core", "loop", "ss, 1.14 V, -40 C", "62.23 deg at ss_1v14_m40c iload=0.0001 msel=1", "mux_phase_margin, at least 50", "met on the schematic", "build/crossings/loop.slow_cold, 11 s"
   "core", "loop", "ss, 1.14 V, -40 C", "30.19 deg at ss_1v14_m40c iload=0", "loop_zero_load, at least 25", "met on the schematic", "build/crossings/loop.slow_cold, 11 s"
   "core", "short", "ss, 1.14 V, -40 C", "4.084 mA at ss_1v14_m40c", "short_onset, at least 3", "met on the schematic", "build/crossings/short.slow_cold, 17 s"
   "core", "short", "ss, 1.14 V, -40 C", "6.192 mA at ss_1v14_m40c", "short_current, at least 4, at most 10", "met on the schematic", "build/crossings/short.slow_cold, 17 s"
   "core", "short", "ss, 1.14 V, -40 C", "6.192 mA at ss_1v14_m40c temp=-40", "short_current_ff_cold, at least 4, at most 10", "met on the schematic", "build/crossings/short.slow_cold, 17 s"
   "core", "short", "ss, 1.14 V, -40 C", "0.7029 us at ss_1v14_m40c", "short_recovery, at most 20", "met on the schematic", "build/crossings/short.slow_cold, 17 s"
   "core", "short", "ss, 1.14 V, -40 C", "16.11 mV at ss_1v14_m40c", "short_overshoot, at most 100", "met on the schematic", "build/crossings/short.slow_cold, 17 s"
   "core", "short", "ss, 1.14 V, -40 C", "0.006125 mV at ss_1v14_m40c", "short_overload_ring, at most 1", "met on the schematic", "build/crossings/short.slow_cold, 17 s"
   "core", "short", "ss, 1.14 V, -40 C", "0.006125 mV at ss_1v14_m40c temp=-40", "short_overload_ring_ff_cold, at most 1", "met on the schematic", "build/crossings/short.slow_cold, 17 s"
   "test load", "tload", "ss, 1.14 V, -40 C", "0.1176 mA at ss_1v14_m40c vload=0.95", "tload_code1, at least 0.1", "met on the schematic", "build/crossings/tload.slow_cold, 8 s"
   "test load", "tload", "ss, 1.14 V, -40 C", "1.838 mA at ss_1v14_m40c vload=1.05", "tload_code15, at most 2", "met on the schematic", "build/crossings/tload.slow_cold, 8 s"
   "test load", "tload", "ss, 1.14 V, -40 C", "1.838 mA at ss_1v14_m40c temp=-40 vload=1.05", "tload_code15_ff_cold, at most 2", "met on the schematic", "build/crossings/tload.slow_cold, 8 s"
   "test load", "tload", "ss, 1.14 V, -40 C", "0.1206 mA at ss_1v14_m40c vload=1.0", "tload_lsb_typ, at least 0.119, at most 0.131", "met on the schematic", "build/crossings/tload.slow_cold, 8 s"
   "test load", "tload", "ss, 1.14 V, -40 C", "1.839 mA at ss_1v14_m40c vload=1.05", "tload_peak, at most 2", "met on the schematic", "build/crossings/tload.slow_cold, 8 s"
   "comparators", "cmp", "ss, 1.14 V, -40 C", "0.5 mV at ss_1v14_m40c", "cmp_trip, at most 3", "met on the schematic", "build/crossings/cmp.slow_cold, 26 s"
   "comparators", "cmp", "ss, 1.14 V, -40 C", "0.1516 mV at ss_1v14_m40c", "cmp_kickback, at most 2", "met on the schematic", "build/crossings/cmp.slow_cold, 26 s"
   "comparators", "cmp", "ss, 1.14 V, -40 C", "5.146 ns at ss_1v14_m40c", "cmp_decision_time, at most 20", "met on the schematic", "build/crossings/cmp.slow_cold, 26 s"
   "test mux", "mux", "ss, 1.14 V, -40 C", "8.159 mV at ss_1v14_m40c", "mux_glitch, at most 30", "met on the schematic", "build/crossings/mux.slow_cold, 130 s"
   "power-down", "pd", "ss, 1.14 V, -40 C", "0.01221 uA at ss_1v14_m40c iload=0.0001", "pd_off_current, at most 1", "met on the schematic", "build/crossings/pd.slow_cold, 86 s"
   "power-down", "pd", "ss, 1.14 V, -40 C", "0.01221 uA at ss_1v14_m40c iload=0.0001", "pd_off_current_hot, at most 10", "met on the schematic", "build/crossings/pd.slow_cold, 86 s"
   "power-down", "pd", "ss, 1.14 V, -40 C", "33.93 mV at ss_1v14_m40c iload=0.0001", "pd_ramp, at most 100", "met on the schematic", "build/crossings/pd.slow_cold, 86 s"
   "power-down", "pd", "ss, 1.14 V, -40 C", "2.477 us at ss_1v14_m40c iload=0.002", "pd_start, at most 20", "met on the schematic", "build/crossings/pd.slow_cold, 86 s"
   "power-down", "pd", "ss, 1.14 V, -40 C", "22.66 mV at ss_1v14_m40c iload=0.0001", "pd_overshoot, at most 100", "met on the schematic", "build/crossings/pd.slow_cold, 86 s"
   "power-down", "pd", "ss, 1.14 V, -40 C", "2.092 mA at ss_1v14_m40c iload=0.002", "pd_peak_current, at most 5", "met on the schematic", "build/crossings/pd.slow_cold, 86 s"
   "power-down", "pd", "ss, 1.14 V, -40 C", "1.195 us at ss_1v14_m40c iload=0.0001", "pd_discharge, at most 50", "met on the schematic", "build/crossings/pd.slow_cold, 86 s"
   "core", "load", "ff, 1.14 V, 105 C", "2.005 mV at ff_1v32_105c vdd=1.14", "vout_accuracy, at most 30", "met on the schematic", "build/crossings/load.fast_hot_low, 4 s"
   "core", "loop", "ff, 1.14 V, 105 C", "58.3 deg at ff_1v32_105c iload=0.0001 vdd=1.14", "phase_margin, at least 50", "met on the schematic", "build/crossings/loop.fast_hot_low, 8 s"
   "core", "loop", "ff, 1.14 V, 105 C", "58.41 deg at ff_1v32_105c iload=0.0001 msel=1 vdd=1.14", "mux_phase_margin, at least 50", "met on the schematic", "build/crossings/loop.fast_hot_low, 8 s"
   "core", "loop", "ff, 1.14 V, 105 C", "30.65 deg at ff_1v32_105c iload=0 vdd=1.14", "loop_zero_load, at least 25", "met on the schematic", "build/crossings/loop.fast_hot_low, 8 s"
   "core", "short", "ff, 1.14 V, 105 C", "4.009 mA at ff_1v32_105c vdd=1.14", "short_onset, at least 3", "met on the schematic", "build/crossings/short.fast_hot_low, 13 s"
   "core", "short", "ff, 1.14 V, 105 C", "6.237 mA at ff_1v32_105c vdd=1.14", "short_current, at least 4, at most 10", "met on the schematic", "build/crossings/short.fast_hot_low, 13 s"
   "core", "short", "ff, 1.14 V, 105 C", "6.362 mA at ff_1v32_105c temp=-40 vdd=1.14", "short_current_ff_cold, at least 4, at most 10", "met on the schematic", "build/crossings/short.fast_hot_low, 13 s"
   "core", "short", "ff, 1.14 V, 105 C", "0.4925 us at ff_1v32_105c vdd=1.14", "short_recovery, at most 20", "met on the schematic", "build/crossings/short.fast_hot_low, 13 s"
   "core", "short", "ff, 1.14 V, 105 C", "14.41 mV at ff_1v32_105c vdd=1.14", "short_overshoot, at most 100", "met on the schematic", "build/crossings/short.fast_hot_low, 13 s"
   "core", "short", "ff, 1.14 V, 105 C", "0.005334 mV at ff_1v32_105c vdd=1.14", "short_overload_ring, at most 1", "met on the schematic", "build/crossings/short.fast_hot_low, 13 s"
   "core", "short", "ff, 1.14 V, 105 C", "0.003881 mV at ff_1v32_105c temp=-40 vdd=1.14", "short_overload_ring_ff_cold, at most 1", "met on the schematic", "build/crossings/short.fast_hot_low, 13 s"
   "test load", "tload", "ff, 1.14 V, 105 C", "0.1193 mA at ff_1v32_105c vdd=1.14 vload=0.95", "tload_code1, at least 0.1", "met on the schematic", "build/crossings/tload.fast_hot_low, 8 s"
   "test load", "tload", "ff, 1.14 V, 105 C", "1.826 mA at ff_1v32_105c vdd=1.14 vload=1.05", "tload_code15, at most 2", "met on the schematic", "build/crossings/tload.fast_hot_low, 8 s"
   "test load", "tload", "ff, 1.14 V, 105 C", "1.975 mA at ff_1v32_105c temp=-40 vdd=1.14 vload=1.05", "tload_code15_ff_cold, at most 2", "met on the schematic", "build/crossings/tload.fast_hot_low, 8 s"
   "test load", "tload", "ff, 1.14 V, 105 C", "0.1212 mA at ff_1v32_105c vdd=1.14 vload=1.0", "tload_lsb_typ, at least 0.119, at most 0.131", "met on the schematic", "build/crossings/tload.fast_hot_low, 8 s"
   "test load", "tload", "ff, 1.14 V, 105 C", "1.827 mA at ff_1v32_105c vdd=1.14 vload=1.05", "tload_peak, at most 2", "met on the schematic", "build/crossings/tload.fast_hot_low, 8 s"
   "comparators", "cmp", "ff, 1.14 V, 105 C", "0.5 mV at ff_1v32_105c vdd=1.14", "cmp_trip, at most 3", "met on the schematic", "build/crossings/cmp.fast_hot_low, 25 s"
   "comparators", "cmp", "ff, 1.14 V, 105 C", "0.1388 mV at ff_1v32_105c vdd=1.14", "cmp_kickback, at most 2", "met on the schematic", "build/crossings/cmp.fast_hot_low, 25 s"
   "comparators", "cmp", "ff, 1.14 V, 105 C", "7.959 ns at ff_1v32_105c vdd=1.14", "cmp_decision_time, at most 20", "met on the schematic", "build/crossings/cmp.fast_hot_low, 25 s"
   "test mux", "mux", "ff, 1.14 V, 105 C", "8.13 mV at ff_1v32_105c vdd=1.14", "mux_glitch, at most 30", "met on the schematic", "build/crossings/mux.fast_hot_low, 144 s"
   "power-down", "pd", "ff, 1.14 V, 105 C", "1.856 uA at ff_1v32_105c iload=0.0001 vdd=1.14", "pd_off_current, at most 1", "missed on the schematic", "build/crossings/pd.fast_hot_low, 84 s"
   "power-down", "pd", "ff, 1.14 V, 105 C", "1.856 uA at ff_1v32_105c iload=0.0001 vdd=1.14", "pd_off_current_hot, at most 10", "met on the schematic", "build/crossings/pd.fast_hot_low, 84 s"
   "power-down", "pd", "ff, 1.14 V, 105 C", "33.86 mV at ff_1v32_105c iload=0.0001 vdd=1.14", "pd_ramp, at most 100", "met on the schematic", "build/crossings/pd.fast_hot_low, 84 s"
   "power-down", "pd", "ff, 1.14 V, 105 C", "1.416 us at ff_1v32_105c iload=0.002 vdd=1.14", "pd_start, at most 20", "met on the schematic", "build/crossings/pd.fast_hot_low, 84 s"
   "power-down", "pd", "ff, 1.14 V, 105 C", "25.48 mV at ff_1v32_105c iload=0.0001 vdd=1.14", "pd_overshoot, at most 100", "met on the schematic", "build/crossings/pd.fast_hot_low, 84 s"
   "power-down", "pd", "ff, 1.14 V, 105 C", "2.09 mA at ff_1v32_105c iload=0.002 vdd=1.14", "pd_peak_current, at most 5", "met on the schematic", "build/crossings/pd.fast_hot_low, 84 s"
   "power-down", "pd", "ff, 1.14 V, 105 C", "0.9489 us at ff_1v32_105c iload=0.0001 vdd=1.14", "pd_discharge, at most 50", "met on the schematic", "build/crossings/pd.fast_hot_low, 84 s"
   "core", "load", "ff, 1.32 V, -40 C", "0.2036 mV at ff_1v32_105c temp=-40.0", "vout_accuracy, at most 30", "met on the schematic", "build/crossings/load.fast_cold_high, 4 s"
   "core", "loop", "ff, 1.32 V, -40 C", "54.69 deg at ff_1v32_105c iload=0.0001 temp=-40.0", "phase_margin, at least 50", "met on the schematic", "build/crossings/loop.fast_cold_high, 10 s"
   "core", "loop", "ff, 1.32 V, -40 C", "54.69 deg at ff_1v32_105c iload=0.0001 msel=2 temp=-40.0", "mux_phase_margin, at least 50", "met on the schematic", "build/crossings/loop.fast_cold_high, 10 s"
   "core", "loop", "ff, 1.32 V, -40 C", "23.26 deg at ff_1v32_105c iload=0 temp=-40.0", "loop_zero_load, at least 25", "missed on the schematic", "build/crossings/loop.fast_cold_high, 10 s"
   "core", "short", "ff, 1.32 V, -40 C", "4.427 mA at ff_1v32_105c temp=-40.0", "short_onset, at least 3", "met on the schematic", "build/crossings/short.fast_cold_high, 14 s"
   "core", "short", "ff, 1.32 V, -40 C", "6.434 mA at ff_1v32_105c temp=-40.0", "short_current, at least 4, at most 10", "met on the schematic", "build/crossings/short.fast_cold_high, 14 s"
   "core", "short", "ff, 1.32 V, -40 C", "6.434 mA at ff_1v32_105c temp=-40.0", "short_current_ff_cold, at least 4, at most 10", "met on the schematic", "build/crossings/short.fast_cold_high, 14 s"
   "core", "short", "ff, 1.32 V, -40 C", "0.5132 us at ff_1v32_105c temp=-40.0", "short_recovery, at most 20", "met on the schematic", "build/crossings/short.fast_cold_high, 14 s"
   "core", "short", "ff, 1.32 V, -40 C", "21.91 mV at ff_1v32_105c temp=-40.0", "short_overshoot, at most 100", "met on the schematic", "build/crossings/short.fast_cold_high, 14 s"
   "core", "short", "ff, 1.32 V, -40 C", "0.003791 mV at ff_1v32_105c temp=-40.0", "short_overload_ring, at most 1", "met on the schematic", "build/crossings/short.fast_cold_high, 14 s"
   "core", "short", "ff, 1.32 V, -40 C", "0.003791 mV at ff_1v32_105c temp=-40.0", "short_overload_ring_ff_cold, at most 1", "met on the schematic", "build/crossings/short.fast_cold_high, 14 s"
   "test load", "tload", "ff, 1.32 V, -40 C", "0.127 mA at ff_1v32_105c temp=-40.0 vload=0.95", "tload_code1, at least 0.1", "met on the schematic", "build/crossings/tload.fast_cold_high, 9 s"
   "test load", "tload", "ff, 1.32 V, -40 C", "1.975 mA at ff_1v32_105c temp=-40.0 vload=1.05", "tload_code15, at most 2", "met on the schematic", "build/crossings/tload.fast_cold_high, 9 s"
   "test load", "tload", "ff, 1.32 V, -40 C", "1.975 mA at ff_1v32_105c temp=-40.0 vload=1.05", "tload_code15_ff_cold, at most 2", "met on the schematic", "build/crossings/tload.fast_cold_high, 9 s"
   "test load", "tload", "ff, 1.32 V, -40 C", "0.1298 mA at ff_1v32_105c temp=-40.0 vload=1.0", "tload_lsb_typ, at least 0.119, at most 0.131", "met on the schematic", "build/crossings/tload.fast_cold_high, 9 s"
   "test load", "tload", "ff, 1.32 V, -40 C", "1.975 mA at ff_1v32_105c temp=-40.0 vload=1.05", "tload_peak, at most 2", "met on the schematic", "build/crossings/tload.fast_cold_high, 9 s"
   "comparators", "cmp", "ff, 1.32 V, -40 C", "0.5 mV at ff_1v32_105c temp=-40.0", "cmp_trip, at most 3", "met on the schematic", "build/crossings/cmp.fast_cold_high, 35 s"
   "comparators", "cmp", "ff, 1.32 V, -40 C", "0.2119 mV at ff_1v32_105c temp=-40.0", "cmp_kickback, at most 2", "met on the schematic", "build/crossings/cmp.fast_cold_high, 35 s"
   "comparators", "cmp", "ff, 1.32 V, -40 C", "3.246 ns at ff_1v32_105c temp=-40.0", "cmp_decision_time, at most 20", "met on the schematic", "build/crossings/cmp.fast_cold_high, 35 s"
   "test mux", "mux", "ff, 1.32 V, -40 C", "8.167 mV at ff_1v32_105c temp=-40.0", "mux_glitch, at most 30", "met on the schematic", "build/crossings/mux.fast_cold_high, 169 s"
   "power-down", "pd", "ff, 1.32 V, -40 C", "0.0651 uA at ff_1v32_105c iload=0.0001 temp=-40.0", "pd_off_current, at most 1", "met on the schematic", "build/crossings/pd.fast_cold_high, 100 s"
   "power-down", "pd", "ff, 1.32 V, -40 C", "0.0651 uA at ff_1v32_105c iload=0.0001 temp=-40.0", "pd_off_current_hot, at most 10", "met on the schematic", "build/crossings/pd.fast_cold_high, 100 s"
   "power-down", "pd", "ff, 1.32 V, -40 C", "33.96 mV at ff_1v32_105c iload=0.0001 temp=-40.0", "pd_ramp, at most 100", "met on the schematic", "build/crossings/pd.fast_cold_high, 100 s"
   "power-down", "pd", "ff, 1.32 V, -40 C", "1.562 us at ff_1v32_105c iload=0.002 temp=-40.0", "pd_start, at most 20", "met on the schematic", "build/crossings/pd.fast_cold_high, 100 s"
   "power-down", "pd", "ff, 1.32 V, -40 C", "30.16 mV at ff_1v32_105c iload=0.0001 temp=-40.0", "pd_overshoot, at most 100", "met on the schematic", "build/crossings/pd.fast_cold_high, 100 s"
   "power-down", "pd", "ff, 1.32 V, -40 C", "2.109 mA at ff_1v32_105c iload=0.002 temp=-40.0", "pd_peak_current, at most 5", "met on the schematic", "build/crossings/pd.fast_cold_high, 100 s"
   "power-down", "pd", "ff, 1.32 V, -40 C", "0.6076 us at ff_1v32_105c iload=0.0001 temp=-40.0", "pd_discharge, at most 50", "met on the schematic", "build/crossings/pd.fast_cold_high, 100 s"
   "core", "load", "ss, 1.14 V, -40 C, res and cap bcs", "0.08793 mV at ss_1v14_m40c_rcbcs", "vout_accuracy, at most 30", "met on the schematic", "build/crossings/load.slow_rc_bcs, 5 s"
   "core", "loop", "ss, 1.14 V, -40 C, res and cap bcs", "58.23 deg at ss_1v14_m40c_rcbcs iload=0.0001", "phase_margin, at least 50", "met on the schematic", "build/crossings/loop.slow_rc_bcs, 13 s"
   "core", "loop", "ss, 1.14 V, -40 C, res and cap bcs", "58.26 deg at ss_1v14_m40c_rcbcs iload=0.0001 msel=2", "mux_phase_margin, at least 50", "met on the schematic", "build/crossings/loop.slow_rc_bcs, 13 s"
   "core", "loop", "ss, 1.14 V, -40 C, res and cap bcs", "27.5 deg at ss_1v14_m40c_rcbcs iload=0", "loop_zero_load, at least 25", "met on the schematic", "build/crossings/loop.slow_rc_bcs, 13 s"
   "core", "short", "ss, 1.14 V, -40 C, res and cap bcs", "4.081 mA at ss_1v14_m40c_rcbcs", "short_onset, at least 3", "met on the schematic", "build/crossings/short.slow_rc_bcs, 20 s"
   "core", "short", "ss, 1.14 V, -40 C, res and cap bcs", "6.186 mA at ss_1v14_m40c_rcbcs", "short_current, at least 4, at most 10", "met on the schematic", "build/crossings/short.slow_rc_bcs, 20 s"
   "core", "short", "ss, 1.14 V, -40 C, res and cap bcs", "6.186 mA at ss_1v14_m40c_rcbcs temp=-40", "short_current_ff_cold, at least 4, at most 10", "met on the schematic", "build/crossings/short.slow_rc_bcs, 20 s"
   "core", "short", "ss, 1.14 V, -40 C, res and cap bcs", "0.5781 us at ss_1v14_m40c_rcbcs", "short_recovery, at most 20", "met on the schematic", "build/crossings/short.slow_rc_bcs, 20 s"
   "core", "short", "ss, 1.14 V, -40 C, res and cap bcs", "16.06 mV at ss_1v14_m40c_rcbcs", "short_overshoot, at most 100", "met on the schematic", "build/crossings/short.slow_rc_bcs, 20 s"
   "core", "short", "ss, 1.14 V, -40 C, res and cap bcs", "0.003987 mV at ss_1v14_m40c_rcbcs", "short_overload_ring, at most 1", "met on the schematic", "build/crossings/short.slow_rc_bcs, 20 s"
   "core", "short", "ss, 1.14 V, -40 C, res and cap bcs", "0.003987 mV at ss_1v14_m40c_rcbcs temp=-40", "short_overload_ring_ff_cold, at most 1", "met on the schematic", "build/crossings/short.slow_rc_bcs, 20 s"
   "test load", "tload", "ss, 1.14 V, -40 C, res and cap bcs", "0.1176 mA at ss_1v14_m40c_rcbcs vload=0.95", "tload_code1, at least 0.1", "met on the schematic", "build/crossings/tload.slow_rc_bcs, 9 s"
   "test load", "tload", "ss, 1.14 V, -40 C, res and cap bcs", "1.839 mA at ss_1v14_m40c_rcbcs vload=1.05", "tload_code15, at most 2", "met on the schematic", "build/crossings/tload.slow_rc_bcs, 9 s"
   "test load", "tload", "ss, 1.14 V, -40 C, res and cap bcs", "1.839 mA at ss_1v14_m40c_rcbcs temp=-40 vload=1.05", "tload_code15_ff_cold, at most 2", "met on the schematic", "build/crossings/tload.slow_rc_bcs, 9 s"
   "test load", "tload", "ss, 1.14 V, -40 C, res and cap bcs", "0.1206 mA at ss_1v14_m40c_rcbcs vload=1.0", "tload_lsb_typ, at least 0.119, at most 0.131", "met on the schematic", "build/crossings/tload.slow_rc_bcs, 9 s"
   "test load", "tload", "ss, 1.14 V, -40 C, res and cap bcs", "1.839 mA at ss_1v14_m40c_rcbcs vload=1.05", "tload_peak, at most 2", "met on the schematic", "build/crossings/tload.slow_rc_bcs, 9 s"
   "comparators", "cmp", "ss, 1.14 V, -40 C, res and cap bcs", "0.5 mV at ss_1v14_m40c_rcbcs", "cmp_trip, at most 3", "met on the schematic", "build/crossings/cmp.slow_rc_bcs, 29 s"
   "comparators", "cmp", "ss, 1.14 V, -40 C, res and cap bcs", "0.1445 mV at ss_1v14_m40c_rcbcs", "cmp_kickback, at most 2", "met on the schematic", "build/crossings/cmp.slow_rc_bcs, 29 s"
   "comparators", "cmp", "ss, 1.14 V, -40 C, res and cap bcs", "4.768 ns at ss_1v14_m40c_rcbcs", "cmp_decision_time, at most 20", "met on the schematic", "build/crossings/cmp.slow_rc_bcs, 29 s"
   "test mux", "mux", "ss, 1.14 V, -40 C, res and cap bcs", "8.163 mV at ss_1v14_m40c_rcbcs", "mux_glitch, at most 30", "met on the schematic", "build/crossings/mux.slow_rc_bcs, 188 s"
   "power-down", "pd", "ss, 1.14 V, -40 C, res and cap bcs", "0.01218 uA at ss_1v14_m40c_rcbcs iload=0.0001", "pd_off_current, at most 1", "met on the schematic", "build/crossings/pd.slow_rc_bcs, 94 s"
   "power-down", "pd", "ss, 1.14 V, -40 C, res and cap bcs", "0.01218 uA at ss_1v14_m40c_rcbcs iload=0.0001", "pd_off_current_hot, at most 10", "met on the schematic", "build/crossings/pd.slow_rc_bcs, 94 s"
   "power-down", "pd", "ss, 1.14 V, -40 C, res and cap bcs", "31.29 mV at ss_1v14_m40c_rcbcs iload=0.0001", "pd_ramp, at most 100", "met on the schematic", "build/crossings/pd.slow_rc_bcs, 94 s"
   "power-down", "pd", "ss, 1.14 V, -40 C, res and cap bcs", "1.87 us at ss_1v14_m40c_rcbcs iload=0.002", "pd_start, at most 20", "met on the schematic", "build/crossings/pd.slow_rc_bcs, 94 s"
   "power-down", "pd", "ss, 1.14 V, -40 C, res and cap bcs", "26.85 mV at ss_1v14_m40c_rcbcs iload=0.0001", "pd_overshoot, at most 100", "met on the schematic", "build/crossings/pd.slow_rc_bcs, 94 s"
   "power-down", "pd", "ss, 1.14 V, -40 C, res and cap bcs", "2.09 mA at ss_1v14_m40c_rcbcs iload=0.002", "pd_peak_current, at most 5", "met on the schematic", "build/crossings/pd.slow_rc_bcs, 94 s"
   "power-down", "pd", "ss, 1.14 V, -40 C, res and cap bcs", "0.786 us at ss_1v14_m40c_rcbcs iload=0.0001", "pd_discharge, at most 50", "met on the schematic", "build/crossings/pd.slow_rc_bcs, 94 s"
   "core", "load", "ff, 1.32 V, 105 C, res and cap wcs", "0.9631 mV at ff_1v32_105c_rcwcs", "vout_accuracy, at most 30", "met on the schematic", "build/crossings/load.fast_rc_wcs, 5 s"
   "core", "loop", "ff, 1.32 V, 105 C, res and cap wcs", "60.31 deg at ff_1v32_105c_rcwcs iload=0.0001", "phase_margin, at least 50", "met on the schematic", "build/crossings/loop.fast_rc_wcs, 7 s"
   "core", "loop", "ff, 1.32 V, 105 C, res and cap wcs", "60.31 deg at ff_1v32_105c_rcwcs iload=0.0001 msel=2", "mux_phase_margin, at least 50", "met on the schematic", "build/crossings/loop.fast_rc_wcs, 7 s"
   "core", "loop", "ff, 1.32 V, 105 C, res and cap wcs", "31.64 deg at ff_1v32_105c_rcwcs iload=0", "loop_zero_load, at least 25", "met on the schematic", "build/crossings/loop.fast_rc_wcs, 7 s"
   "core", "short", "ff, 1.32 V, 105 C, res and cap wcs", "4.342 mA at ff_1v32_105c_rcwcs", "short_onset, at least 3", "met on the schematic", "build/crossings/short.fast_rc_wcs, 16 s"
   "core", "short", "ff, 1.32 V, 105 C, res and cap wcs", "6.28 mA at ff_1v32_105c_rcwcs", "short_current, at least 4, at most 10", "met on the schematic", "build/crossings/short.fast_rc_wcs, 16 s"
   "core", "short", "ff, 1.32 V, 105 C, res and cap wcs", "6.431 mA at ff_1v32_105c_rcwcs temp=-40", "short_current_ff_cold, at least 4, at most 10", "met on the schematic", "build/crossings/short.fast_rc_wcs, 16 s"
   "core", "short", "ff, 1.32 V, 105 C, res and cap wcs", "0.5856 us at ff_1v32_105c_rcwcs", "short_recovery, at most 20", "met on the schematic", "build/crossings/short.fast_rc_wcs, 16 s"
   "core", "short", "ff, 1.32 V, 105 C, res and cap wcs", "16.97 mV at ff_1v32_105c_rcwcs", "short_overshoot, at most 100", "met on the schematic", "build/crossings/short.fast_rc_wcs, 16 s"
   "core", "short", "ff, 1.32 V, 105 C, res and cap wcs", "0.006327 mV at ff_1v32_105c_rcwcs", "short_overload_ring, at most 1", "met on the schematic", "build/crossings/short.fast_rc_wcs, 16 s"
   "core", "short", "ff, 1.32 V, 105 C, res and cap wcs", "0.006532 mV at ff_1v32_105c_rcwcs temp=-40", "short_overload_ring_ff_cold, at most 1", "met on the schematic", "build/crossings/short.fast_rc_wcs, 16 s"
   "test load", "tload", "ff, 1.32 V, 105 C, res and cap wcs", "0.1192 mA at ff_1v32_105c_rcwcs vload=0.95", "tload_code1, at least 0.1", "met on the schematic", "build/crossings/tload.fast_rc_wcs, 9 s"
   "test load", "tload", "ff, 1.32 V, 105 C, res and cap wcs", "1.826 mA at ff_1v32_105c_rcwcs vload=1.05", "tload_code15, at most 2", "met on the schematic", "build/crossings/tload.fast_rc_wcs, 9 s"
   "test load", "tload", "ff, 1.32 V, 105 C, res and cap wcs", "1.974 mA at ff_1v32_105c_rcwcs temp=-40 vload=1.05", "tload_code15_ff_cold, at most 2", "met on the schematic", "build/crossings/tload.fast_rc_wcs, 9 s"
   "test load", "tload", "ff, 1.32 V, 105 C, res and cap wcs", "0.1212 mA at ff_1v32_105c_rcwcs vload=1.0", "tload_lsb_typ, at least 0.119, at most 0.131", "met on the schematic", "build/crossings/tload.fast_rc_wcs, 9 s"
   "test load", "tload", "ff, 1.32 V, 105 C, res and cap wcs", "1.827 mA at ff_1v32_105c_rcwcs vload=1.05", "tload_peak, at most 2", "met on the schematic", "build/crossings/tload.fast_rc_wcs, 9 s"
   "comparators", "cmp", "ff, 1.32 V, 105 C, res and cap wcs", "0.5 mV at ff_1v32_105c_rcwcs", "cmp_trip, at most 3", "met on the schematic", "build/crossings/cmp.fast_rc_wcs, 34 s"
   "comparators", "cmp", "ff, 1.32 V, 105 C, res and cap wcs", "0.9068 mV at ff_1v32_105c_rcwcs", "cmp_kickback, at most 2", "met on the schematic", "build/crossings/cmp.fast_rc_wcs, 34 s"
   "comparators", "cmp", "ff, 1.32 V, 105 C, res and cap wcs", "6.906 ns at ff_1v32_105c_rcwcs", "cmp_decision_time, at most 20", "met on the schematic", "build/crossings/cmp.fast_rc_wcs, 34 s"
   "test mux", "mux", "ff, 1.32 V, 105 C, res and cap wcs", "8.119 mV at ff_1v32_105c_rcwcs", "mux_glitch, at most 30", "met on the schematic", "build/crossings/mux.fast_rc_wcs, 135 s"
   "power-down", "pd", "ff, 1.32 V, 105 C, res and cap wcs", "2.134 uA at ff_1v32_105c_rcwcs iload=0.0001", "pd_off_current, at most 1", "missed on the schematic", "build/crossings/pd.fast_rc_wcs, 105 s"
   "power-down", "pd", "ff, 1.32 V, 105 C, res and cap wcs", "2.134 uA at ff_1v32_105c_rcwcs iload=0.0001", "pd_off_current_hot, at most 10", "met on the schematic", "build/crossings/pd.fast_rc_wcs, 105 s"
   "power-down", "pd", "ff, 1.32 V, 105 C, res and cap wcs", "41.41 mV at ff_1v32_105c_rcwcs iload=0.0001", "pd_ramp, at most 100", "met on the schematic", "build/crossings/pd.fast_rc_wcs, 105 s"
   "power-down", "pd", "ff, 1.32 V, 105 C, res and cap wcs", "1.79 us at ff_1v32_105c_rcwcs iload=0.002", "pd_start, at most 20", "met on the schematic", "build/crossings/pd.fast_rc_wcs, 105 s"
   "power-down", "pd", "ff, 1.32 V, 105 C, res and cap wcs", "24.29 mV at ff_1v32_105c_rcwcs iload=0.0001", "pd_overshoot, at most 100", "met on the schematic", "build/crossings/pd.fast_rc_wcs, 105 s"
   "power-down", "pd", "ff, 1.32 V, 105 C, res and cap wcs", "2.097 mA at ff_1v32_105c_rcwcs iload=0.002", "pd_peak_current, at most 5", "met on the schematic", "build/crossings/pd.fast_rc_wcs, 105 s"
   "power-down", "pd", "ff, 1.32 V, 105 C, res and cap wcs", "1.149 us at ff_1v32_105c_rcwcs iload=0.0001", "pd_discharge, at most 50", "met on the schematic", "build/crossings/pd.fast_rc_wcs, 105 s"

Misses
------

- power-down, pd bench, ff, 1.14 V, 105 C: 1.856 uA at ff_1v32_105c iload=0.0001 vdd=1.14 against pd_off_current, at most 1 (missed on the schematic).
- core, loop bench, ff, 1.32 V, -40 C: 23.26 deg at ff_1v32_105c iload=0 temp=-40.0 against loop_zero_load, at least 25 (missed on the schematic).
- power-down, pd bench, ff, 1.32 V, 105 C, res and cap wcs: 2.134 uA at ff_1v32_105c_rcwcs iload=0.0001 against pd_off_current, at most 1 (missed on the schematic).
