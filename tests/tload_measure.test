# Tests of the tload bench measurements

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. benches post tload.tcl]
source $script
set cases [file join $here cases]

# Run the post script on a case folder as signoff would; returns {status output}
proc run_post {folder} {
    set status [catch {
        exec env SIGNOFF_DIR=$folder [info nameofexecutable] $::script 2>@1
    } output]
    return [list $status $output]
}

# Round the last number of each item of a list, to compare sums of floats
proc rounded_last {items format} {
    lmap item $items {
        lreplace $item end end [format $format [lindex $item end]]
    }
}

# A piecewise-linear record sampled every 50 ns up to the last breakpoint, given as
# {time value ...} in us; returns {times values}
proc record {points} {
    set times {}
    set values {}
    set last [lindex $points end-1]
    for {set i 0} {$i * 0.05 <= $last + 1e-9} {incr i} {
        set t [expr {$i * 0.05}]
        foreach {t0 y0} [lrange $points 0 end-2] {t1 y1} [lrange $points 2 end] {
            if {$t1 eq ""} {
                break
            }
            if {$t >= $t0 - 1e-9 && $t <= $t1 + 1e-9} {
                set y [expr {$t1 > $t0 ? $y0 + ($y1 - $y0) * ($t - $t0) / ($t1 - $t0) : $y1}]
            }
        }
        lappend times [expr {$t * 1e-6}]
        lappend values $y
    }
    return [list $times $values]
}

# The records of tests/cases/tload_* are written by tests/cases/tload_cases.tcl.

# The record steps through the self-test's codes. Code 8 settles at 0.96 mA on the way up and
# 0.97 mA on the way down, the load overshoots to 1.85 mA after 8 to 15 and bumps to 1.9 mA as
# 15 to 8 begins, the load ramps take 1, 1.5, 0.5 and 1 us on the steps that only add or only
# drop bits, the bias dips 8 mV after 15 to 8 (and rises 5 mV after 8 to 15), and the tail is
# 1 % high 1 us after 2 to 4 and 1.5 % low 1 us after 2 to 1.
test known-answer {codes, repeat, peaks, edges and kicks of a hand-made record} -body {
    run_post [file join $cases tload_known]
} -result {0 {i_off_ua = 0.007
i_code1_ma = 0.12
i_code2_ma = 0.24
i_code4_ma = 0.48
i_code8_ma = 0.965
i_code15_ma = 1.8
i_repeat_pct = 0.5181
i_peak_0_1_ma = 0.12
i_peak_1_2_ma = 0.24
i_peak_2_4_ma = 0.48
i_peak_4_8_ma = 0.96
i_peak_8_15_ma = 1.85
i_peak_15_8_ma = 1.9
i_peak_8_4_ma = 0.97
i_peak_4_2_ma = 0.48
i_peak_2_1_ma = 0.24
i_peak_1_0_ma = 0.12
i_peak_ma = 1.9
t_edge_min_us = 0.4
t_edge_max_us = 1.2
bias_kick_mv = 8
ibias_kick_pct = 1.5}}

test codes-weights {each pin carries its own weight} -body {
    tload::codes {{0 1.2 0 0} {0 0 1.2 0} {0 0 0 0} {0 0 0 1.2}}
} -result {0 1 2 8}

test codes-flat {pins that never rise fail} -body {
    tload::codes {{0 0.1} {0 0} {0 0} {0 0}}
} -returnCodes error -match glob -result {no tl bit ever rises*}

test events-skewed-bits {bits that arrive 30 ns apart make one event, timed at the last old sample} -body {
    set time {0 1e-6 1.03e-6 1.2e-6 2e-6}
    tload::events $time {0 1 3 3 3}
} -result {{0 0 3}}

test events-glitch {a code that reverts within the skew window is dropped} -body {
    tload::events {0 1e-6 1.01e-6 1.2e-6 2e-6} {0 0 4 0 0}
} -result {}

test mean-weighted {the average is over time, not over samples} -body {
    # twenty samples crowd the first 1% of the window at 3, one sample holds 1 for the rest
    set xs {0}
    set ys {3}
    for {set i 1} {$i <= 20} {incr i} {
        lappend xs [expr {$i * 0.0005}]
        lappend ys 3
    }
    lappend xs 0.011 1.0
    lappend ys 1 1
    format %.3f [measure::time_mean $xs $ys 0 1.0]
} -result 1.021

test settled-short {a code held for less than two averaging windows fails} -body {
    tload::settled {0 1e-6 5e-6 6e-6 7e-6} {0 0 1 1 1} {{1e-6 0 1}}
} -returnCodes error -match glob -result {code 0 is held for only*}

# load rising from 1 to 3 over the last two holds, so each hold reads its own level
test settled-held-twice {a code held twice keeps both settled values, in order} -body {
    set settled [tload::settled {0 3e-6 6e-6 9e-6} {1 1 2 3} {{3e-6 1 2} {6e-6 2 1}}]
    dict map {code values} $settled {
        lmap value $values {format %.3f $value}
    }
} -result {1 {1.000 2.800} 2 1.800}

# code 1 moves by 1.23 % between its holds, code 8 by 0.52 %
test repeat-worst-first {the larger spread of the first code is found} -body {
    format %.3f [tload::repeat {1 {0.120 0.123} 8 {0.96 0.97}}]
} -result 1.235

test repeat-worst-last {the larger spread of the last code is found} -body {
    format %.3f [tload::repeat {8 {0.97 0.96} 1 {0.123 0.120}}]
} -result 1.235

test repeat-leaves-code-0 {the leakage of code 0 may differ between holds} -body {
    tload::repeat {0 {1e-9 5e-9} 1 {0.12}}
} -result 0.0

test running-mean-step {the mean over the window that ends at each sample} -body {
    list [lmap y [tload::running_mean {0 1 2 3} {0 0 1 1} 0.5] {format %.3f $y}] \
        [lmap y [tload::running_mean {0 1 2 3} {0 0 1 1} 2] {format %.3f $y}]
} -result {{0.000 0.000 0.750 1.000} {0.000 0.000 0.250 0.750}}

test running-mean-spike {a 1 ns spike of 10 on 1 adds a twentieth of its area over 20 ns} -body {
    format %.3f [measure::maximum [tload::running_mean \
        {0 50e-9 50.5e-9 51e-9 100e-9} {1 1 11 1 1} 20e-9]]
} -result 1.250

test running-mean-ragged {a signal shorter than its time base fails} -body {
    tload::running_mean {0 1 2} {0 1} 0.5
} -returnCodes error -result {time and signal differ in length}

# Load flat at 1 with a 100 ns peak after each event, 3 after the first and 2 after the second
set peak_time {0 1e-6 2e-6 2.1e-6 2.2e-6 3e-6 4e-6 4.1e-6 4.2e-6 5e-6}
set peak_events {{1e-6 0 1} {3e-6 1 0}}
test peaks-worst-first {each event gets the peak up to the next one, the larger one first} -body {
    rounded_last [tload::peaks $peak_time {1 1 3 3 1 1 2 2 1 1} $peak_events] %.3f
} -result {{0 1 3.000} {1 0 2.000}}

test peaks-worst-last {each event gets the peak up to the next one, the larger one last} -body {
    rounded_last [tload::peaks $peak_time {1 1 2 2 1 1 3 3 1 1} $peak_events] %.3f
} -result {{0 1 2.000} {1 0 3.000}}

test step-peaks-recurring {a step that recurs keeps its worst peak, whichever comes first} -body {
    list [tload::step_peaks {{8 15 1.8} {15 8 1.9} {8 15 1.85}}] \
        [tload::step_peaks {{8 15 1.85} {15 8 1.9} {8 15 1.8}}]
} -result {{{8 15} 1.85 {15 8} 1.9} {{8 15} 1.85 {15 8} 1.9}}

# Load 0 until 3.2 us, up to 1 by 4.2 us, swapped to 2 from 6.2 to 6.4 us, back to 0 from 9.2
# to 9.7 us
set edge_events {{3e-6 0 1} {6e-6 1 2} {9e-6 2 0}}
test edges-known {10 to 90 % of each step that only adds or drops bits, the swap left out} -body {
    lassign [record {0 0 3.2 0 4.2 1 6.2 1 6.4 2 9.2 2 9.7 0 12 0}] time load
    rounded_last [tload::edges $time $load $edge_events] %.3g
} -result {{0 1 8e-07} {2 0 4e-07}}

test edges-reversed {a falling step first and two rising ones after it} -body {
    lassign [record {0 2 3.2 2 3.7 0 6.2 0 6.7 1 9.2 1 10.2 3 12 3}] time load
    rounded_last [tload::edges $time $load {{3e-6 2 0} {6e-6 0 1} {9e-6 1 3}}] %.3g
} -result {{2 0 4e-07} {0 1 4e-07} {1 3 8e-07}}

test edges-flat {a step whose load never moves fails} -body {
    lassign [record {0 1 12 1}] time load
    tload::edges $time $load $edge_events
} -returnCodes error -match glob -result {no * crossing*}

test edges-swaps-only {a record that only swaps bits gives no edge and fails} -body {
    lassign [record {0 1 3.2 1 4.2 2 12 2}] time load
    tload::edges $time $load {{3e-6 1 2} {6e-6 2 1} {9e-6 1 2}}
} -returnCodes error -match glob -result {no change of code*}

# Bias at 0.3 V with a dip of 8 mV and a rise of 5 mV, in both orders
set bias_time {0 1e-6 2e-6 2.5e-6 3e-6 4e-6 5e-6 5.5e-6 6e-6 7e-6}
set bias_events {{2e-6 0 1} {5e-6 1 0}}
test excursion-worst-first {the larger excursion, a dip, after the first event} -body {
    format %.4f [tload::excursion $bias_time {0.3 0.3 0.3 0.292 0.3 0.3 0.3 0.305 0.3 0.3} $bias_events]
} -result 0.0080

test excursion-worst-last {the larger excursion, a dip, after the last event} -body {
    format %.4f [tload::excursion $bias_time {0.3 0.3 0.3 0.305 0.3 0.3 0.3 0.292 0.3 0.3} $bias_events]
} -result 0.0080

# Tail at 4 uA with a kick of 0.5% and 1.5% of either sign, in both orders
set kick_time {0 2e-6 2.5e-6 3e-6 3.2e-6 5e-6 5.5e-6 6e-6 6.2e-6 8e-6}
test kick-worst-last {the larger kick after the second event is found} -body {
    format %.3f [tload::kick $kick_time {4e-6 4e-6 4e-6 4.02e-6 4e-6 4e-6 4e-6 3.94e-6 4e-6 4e-6} {{2e-6 0 1} {5e-6 1 0}}]
} -result 1.500

test kick-worst-first {the larger kick after the first event is found} -body {
    format %.3f [tload::kick $kick_time {4e-6 4e-6 4e-6 3.94e-6 4e-6 4e-6 4e-6 4.02e-6 4e-6 4e-6} {{2e-6 0 1} {5e-6 1 0}}]
} -result 1.500

test kick-short-record {a record that ends before the tail is read fails} -body {
    tload::kick {0 2e-6 2.5e-6} {4e-6 4e-6 4e-6} {{2e-6 0 1}}
} -returnCodes error -match glob -result {the record ends within*}

test missing-code {a record without code 15 fails} -body {
    run_post [file join $cases tload_no15]
} -result {1 {measurement failed: code 15 is never held
child process exited abnormally}}

test missing-bias {a record without the bias column fails} -body {
    run_post [file join $cases tload_no_bias]
} -match glob -result {1 {measurement failed: no column bias in*}}

test garbled-record {a nan in the record fails} -body {
    run_post [file join $cases tload_garbled]
} -match glob -result {1 {measurement failed: *'nan' is not a number*}}

test missing-record {a run folder without the record fails} -body {
    run_post [file join $cases no_such_run]
} -match glob -result {1 {measurement failed: missing data file*}}

cleanupTests
