# Tests of the mux bench measurements

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. benches post mux.tcl]
source $script
set cases [file join $here cases]

# Run the post script on a case folder as signoff would; returns {status output}
proc run_post {folder} {
    set status [catch {
        exec env SIGNOFF_DIR=$folder [info nameofexecutable] $::script 2>@1
    } output]
    return [list $status $output]
}

test known-answer {every case and the worst, a dip late in the stepped record; vout from 00 comes from the stepped records before 20 us} -body {
    run_post [file join $cases mux_known]
} -result {0 {glitch_vout_low_mv = 0.3
glitch_vout_high_mv = 0.2
glitch_fb_low_mv = 7.5
glitch_fb_high_mv = 1.8
glitch_gate_low_mv = 3.4
glitch_gate_high_mv = 2
glitch_stepped_low_mv = 1.6
glitch_stepped_high_mv = 9.5
vout_glitch_mv = 9.5}}

test first-edge-either-bit {the first edge is found on whichever bit moves first} -body {
    set time {0 1 2 3 4}
    list [mux::first_edge $time {0 0 1.2 1.2 1.2} {0 0 0 0 1.2}] \
        [mux::first_edge $time {0 0 0 0 1.2} {0 0 1.2 1.2 1.2}]
} -result {1.5 1.5}

test first-edge-none {msel that never rises fails} -body {
    mux::first_edge {0 1 2} {0 0 0} {0 0.1 0}
} -returnCodes error -match glob -result {msel never rises*}

# vout settles at 1.0 V over the microsecond before the edge at 2.5 us
set glitch_time {0 1e-6 2e-6 2.4e-6 2.6e-6 3e-6 4e-6 5e-6}
set glitch_msel {0 0 0 0 1.2 1.2 1.2 1.2}
set glitch_low {0 0 0 0 0 0 0 0}

test glitch-rise-larger {a 4 mV rise beats a 2 mV dip} -body {
    format %.4f [mux::glitch $glitch_time {1.0 1.0 1.0 1.0 1.0 1.004 0.998 1.0} $glitch_msel $glitch_low]
} -result 0.0040

test glitch-dip-larger {a 4 mV dip beats a 2 mV rise} -body {
    format %.4f [mux::glitch $glitch_time {1.0 1.0 1.0 1.0 1.0 1.002 0.996 1.0} $glitch_msel $glitch_low]
} -result 0.0040

test glitch-settled-reference {the reference is the level before the edge, not the first sample} -body {
    format %.4f [mux::glitch $glitch_time {1.0 1.01 1.01 1.01 1.01 1.013 1.01 1.01} $glitch_msel $glitch_low]
} -result 0.0100

test glitch-early-edge {an edge within the settling window of the start fails} -body {
    mux::glitch {0 0.5e-6 1e-6 2e-6} {1 1 1 1} {0 1.2 1.2 1.2} {0 0 0 0}
} -returnCodes error -match glob -result {msel switches before*}

# vout selected at 1.5 us; vout rises 4 mV at 3 us and dips 9 mV at 4 us
set part_time {0 1e-6 2e-6 3e-6 4e-6 5e-6}
set part_vout {1.0 1.0 1.0 1.004 0.991 1.0}

test vout-part-next-code {the vout part ends where msel1 rises to 11, and the dip after it is left out} -body {
    set part [mux::vout_part $part_time $part_vout {0 0 1.2 1.2 1.2 1.2} {0 0 0 0 1.2 1.2}]
    list [lindex $part 0] [format %.4f [mux::glitch {*}$part]]
} -result {{0 1e-6 2e-6 3e-6} 0.0040}

test vout-part-msel0-first {msel0 falling at 3.5 us ends the part before msel1 rising at 4.5 us} -body {
    lindex [mux::vout_part $part_time $part_vout {0 0 1.2 1.2 0 0} {0 0 0 0 0 1.2}] 0
} -result {0 1e-6 2e-6 3e-6}

test vout-part-msel1-first {msel1 rising at 3.5 us ends the part before msel0 falling at 4.5 us} -body {
    lindex [mux::vout_part $part_time $part_vout {0 0 1.2 1.2 1.2 0} {0 0 0 0 1.2 1.2}] 0
} -result {0 1e-6 2e-6 3e-6}

test vout-part-held {a record that holds 01 to its end is kept whole} -body {
    format %.4f [mux::glitch {*}[mux::vout_part $part_time $part_vout {0 0 1.2 1.2 1.2 1.2} {0 0 0 0 0 0}]]
} -result 0.0090

test vout-part-gate-first {a record that selects gate (11) first fails} -body {
    mux::vout_part $part_time $part_vout {0 0 1.2 1.2 1.2 1.2} {0 0 1.2 1.2 1.2 1.2}
} -returnCodes error -match glob -result {the record does not select vout first*}

test vout-part-fb-first {a record that selects fb (10) first fails} -body {
    mux::vout_part $part_time $part_vout {0 0 0 0 1.2 1.2} {0 0 1.2 1.2 1.2 1.2}
} -returnCodes error -match glob -result {the record does not select vout first*}

test missing-case {a run folder without every record fails} -body {
    run_post [file join $cases mux_partial]
} -match glob -result {1 {measurement failed: missing data file *mux_fb_high.txt*}}

test garbled-record {text in a record fails} -body {
    run_post [file join $cases mux_garbled]
} -match glob -result {1 {measurement failed: *mux_fb_low.txt line 14: 'garbage' is not a number*}}

cleanupTests
