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

test known-answer {codes, leakage and tail kick of a hand-made record} -body {
    run_post [file join $cases tload_known]
} -result {0 {i_off_ua = 0.007
i_code1_ma = 0.12
i_code2_ma = 0.23
i_code15_ma = 1.8
ibias_kick_pct = 1}}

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

test garbled-record {a nan in the record fails} -body {
    lindex [run_post [file join $cases tload_garbled]] 0
} -result 1

test missing-record {a run folder without the record fails} -body {
    run_post [file join $cases no_such_run]
} -match glob -result {1 {measurement failed: missing data file*}}

cleanupTests
