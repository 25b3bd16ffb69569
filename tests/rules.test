# Tests of our own LU.b and wide-metal spacing measurement

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. layout rules.py]
set cases [file join $here cases rules]

if {![info exists ::env(PYTHON_EXE)]} {
    error "PYTHON_EXE is not set, so the rule script can't run"
}

# Run the rule script on a case; returns {status line-of-the-rule ...}
proc rules {case args} {
    set status [catch {
        exec $::env(PYTHON_EXE) $::script [file join $::cases $case] 2>@1
    } output]
    set picked {}
    foreach rule $args {
        set line [lsearch -inline -glob [split $output \n] "$rule *"]
        lappend picked [regsub -all {\s+} $line { }]
    }
    if {[llength $args] == 0} {
        set picked [list $output]
    }
    return [list $status {*}$picked]
}

# tie distances

test tie-inside {N+ 19.8 um from a tie passes, and the wide lines at their limits pass} -body {
    rules clean.txt LU.b M1.e M2.e..M5.e
} -result {0 {LU.b worst N+ to substrate tie 19.800 um (limit 20.00) pass} {M1.e worst space beside a line wider than 0.3 um 0.220 um on metal1 at (1,5;1.22,10) (limit 0.22) pass} {M2.e..M5.e worst space beside a line wider than 0.39 um 0.240 um on metal2 at (0.5,12;0.74,17) (limit 0.24) pass}}

test tie-far {N+ 20.2 um from a tie fails} -body {
    rules tie_far.txt LU.b
} -result {1 {LU.b worst N+ to substrate tie 20.200 um (limit 20.00) FAIL}}

test tie-diagonal {the distance is Euclidean: 12 um across and 12 um up is 16.97 um} -body {
    rules tie_diagonal.txt LU.b
} -result {0 {LU.b worst N+ to substrate tie 16.970 um (limit 20.00) pass}}

test tie-worst-near-first {of N+ areas at 15 and 19 um the worst is 19 um} -body {
    rules tie_near_first.txt LU.b
} -result {0 {LU.b worst N+ to substrate tie 19.000 um (limit 20.00) pass}}

test tie-worst-far-first {the same areas in the other order} -body {
    rules tie_far_first.txt LU.b
} -result {0 {LU.b worst N+ to substrate tie 19.000 um (limit 20.00) pass}}

test tie-none {N+ with no substrate tie fails} -body {
    rules tie_none.txt LU.b
} -result {1 {LU.b 1 N+ areas outside a well and no substrate tie FAIL}}

test tie-in-well {N+ inside an n-well is not held to the rule} -body {
    rules tie_in_well.txt LU.b
} -result {0 {LU.b no N+ active outside a well pass}}

# wide-line spacing

test metal1-tight {0.21 um beside a 0.5 um Metal1 line fails; a narrow pair and a 1.0 um run at 0.20 um are not held to it} -body {
    rules metal1_tight.txt M1.e
} -result {1 {M1.e worst space beside a line wider than 0.3 um 0.210 um on metal1 at (0.5,5;0.71,7) (limit 0.22) FAIL}}

test metal-worst-metal3 {misses of 0.235 um on Metal2 and 0.230 um on Metal3 report Metal3} -body {
    rules metal_order_a.txt M2.e..M5.e
} -result {1 {M2.e..M5.e worst space beside a line wider than 0.39 um 0.230 um on metal3 at (0.5,10;0.73,13) (limit 0.24) FAIL}}

test metal-worst-metal2 {the same misses swapped between the layers report Metal2} -body {
    rules metal_order_b.txt M2.e..M5.e
} -result {1 {M2.e..M5.e worst space beside a line wider than 0.39 um 0.230 um on metal2 at (0.5,5;0.73,8) (limit 0.24) FAIL}}

test metal4-plate {0.5 um beside an 11 um plate over 11 um fails the 0.6 um rule only} -body {
    rules metal4_plate.txt M2.e..M5.e M1.f..M5.f
} -result {1 {M2.e..M5.e no wide line within 0.48 um of metal over a run above 1.0 um pass} {M1.f..M5.f worst space beside a line wider than 10.0 um 0.500 um on metal4 at (11,5;11.5,16) (limit 0.60) FAIL}}

test topmetal2 {two 6 um TopMetal2 lines 4.8 um apart over 60 um fail} -body {
    rules topmetal2.txt TM2.bR
} -result {1 {TM2.bR worst space beside a line wider than 5.0 um 4.800 um on topmetal2 at (6,5;10.8,65) (limit 5.00) FAIL}}

# inputs that must fail

test missing-layout {a layout that is not there fails} -body {
    rules no_such_layout.gds
} -match glob -result {1 {rules.py: can't read *no_such_layout.gds*}}

test garbled-layout {a file that is not a layout fails} -body {
    rules garbled.txt
} -match glob -result {1 {rules.py: can't read *garbled.txt*}}

cleanupTests
