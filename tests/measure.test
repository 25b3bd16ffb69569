# Tests of the shared measurement procedures

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib measure.tcl]
set cases [file join $here cases]

test read-columns {names, values and a complex vector's second column} -body {
    set data [measure::read [file join $cases wrdata_good.txt]]
    list [dict get $data names] [measure::column $data vout] [measure::column $data probe.im]
} -result {{time vout probe probe.im} {1.00000000e+00 9.50000000e-01 1.02000000e+00} {-1.00000000e-01 4.00000000e-01 0.00000000e+00}}

test read-missing {a missing file fails} -body {
    measure::read [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {missing data file *}

test read-ragged {a short row fails} -body {
    measure::read [file join $cases wrdata_ragged.txt]
} -returnCodes error -match glob -result {*has 1 fields, expected 2}

test read-nan {a nan fails} -body {
    measure::read [file join $cases wrdata_nan.txt]
} -returnCodes error -match glob -result {*is not a number}

test read-text {a line of text fails} -body {
    measure::read [file join $cases wrdata_text.txt]
} -returnCodes error -match glob -result {*fields, expected 2}

test column-unknown {an unknown column fails} -body {
    measure::column [measure::read [file join $cases wrdata_good.txt]] vin
} -returnCodes error -match glob -result {no column vin *}

test emit-number {a figure prints as name = value} -body {
    measure::emit pm_deg 61.234
} -output "pm_deg = 61.23\n"

test emit-nan {a figure that is not a number fails} -body {
    measure::emit pm_deg nan
} -returnCodes error -match glob -result {figure pm_deg has no valid value*}

test deviation-orders {the worst deviation is found in either order} -body {
    list [measure::max_deviation {1.01 0.97 1.002} 1.0] [measure::max_deviation {1.002 0.97 1.01} 1.0] \
        [measure::max_deviation {0.99 1.025} 1.0]
} -result {0.030000000000000027 0.030000000000000027 0.02499999999999991}

test deviation-empty {no values fails} -body {
    measure::max_deviation {} 1.0
} -returnCodes error -result {no values to judge}

test at-interpolates {linear interpolation between samples} -body {
    measure::at {0 1 2} {0 10 30} 1.5
} -result 20.0

test at-outside {a point outside the data fails} -body {
    measure::at {0 1 2} {0 10 30} 2.5
} -returnCodes error -match glob -result {*outside the data}

test crossing-edges {rise and fall crossings are told apart} -body {
    set t {0 1 2 3 4}
    set v {0 1 0 1 0}
    list [measure::crossing $t $v 0.25 rise] [measure::crossing $t $v 0.25 fall] \
        [measure::crossing $t $v 0.25 rise 1.5]
} -result {0.25 1.75 2.25}

test crossing-none {no crossing fails} -body {
    measure::crossing {0 1 2} {0 0.1 0.2} 0.5 rise
} -returnCodes error -result {no rise crossing of 0.5}

test window-empty {an empty window fails} -body {
    measure::window {0 1 2} {5 6 7} 3 4
} -returnCodes error -result {no samples between 3 and 4}

test time-mean-uneven {the mean weighs each sample by its time, not its count} -body {
    # 1.0 for 0.9 s then 2.0 for 0.1 s, with the samples crowded into the short part
    format %.3f [measure::time_mean {0 0.9 0.9001 0.95 0.99 1.0} {1 1 2 2 2 2} 0 1.0]
} -result 1.100

test time-mean-empty {an empty window fails} -body {
    measure::time_mean {0 1} {1 1} 0.5 0.5
} -returnCodes error -match glob -result {empty window*}

test settle-from-below {the time is where y rises into the band for good} -body {
    measure::settle {0 1 2 3} {0.9 0.95 1.0 1.0} 1.0 0.03
} -result 1.4

test settle-from-above {the time is where y comes down into the band for good} -body {
    measure::settle {0 1 2 3} {1.1 1.05 1.0 1.0} 1.0 0.03
} -result 1.4

test settle-leaves-again {an excursion after the first entry moves the time later} -body {
    measure::settle {0 1 2 3 4 5} {0.9 1.0 1.0 1.05 1.0 1.0} 1.0 0.03
} -result 3.4

test settle-after {samples before after do not count} -body {
    list [measure::settle {0 1 2 3 4 5} {0.9 1.0 1.0 0.5 1.0 1.0} 1.0 0.03 0] \
        [measure::settle {0 1 2 3 4 5} {0.9 1.0 1.0 0.5 1.0 1.0} 1.0 0.03 3.5]
} -result {3.94 4}

test settle-ends-outside {a record that ends outside the band fails} -body {
    measure::settle {0 1 2} {1.0 1.0 1.1} 1.0 0.03
} -returnCodes error -result {the record ends more than 0.03 away from 1.0}

test settle-none-after {no samples after the start fails} -body {
    measure::settle {0 1 2} {1.0 1.0 1.0} 1.0 0.03 2.5
} -returnCodes error -result {no samples after 2.5}

cleanupTests
