# Tests of the datasheet table's reading of the bench outputs

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. doc datasheet_table.tcl]
set spec [file join $here cases datasheet]
set corners {tt_1v20_27c ss_1v14_m40c ff_1v32_105c}

test known-answer {least, typical and greatest undershoot over the three corners} -body {
    sheet::spread $spec step undershoot_mv $corners tt_1v20_27c max
} -result {24.25 30.5 39.86}

test order-ff-first {the same spread with the corners listed the other way round} -body {
    sheet::spread $spec step undershoot_mv [lreverse $corners] tt_1v20_27c max
} -result {24.25 30.5 39.86}

test typical-worst-min {a lower limit takes the least typical value} -body {
    sheet::spread $spec step undershoot_mv $corners {tt_1v20_27c ss_1v14_m40c} min
} -result {24.25 24.25 39.86}

test typical-worst-max {an upper limit takes the greatest typical value} -body {
    sheet::spread $spec step undershoot_mv $corners {ss_1v14_m40c tt_1v20_27c} max
} -result {24.25 30.5 39.86}

test command-log {a command bench's figures come from its command.log} -body {
    sheet::values $spec logic unknown_outputs tt_1v20_27c
} -result 2

test no-run {a pattern that matches no run fails} -body {
    sheet::values $spec step undershoot_mv sf_*
} -returnCodes error -match glob -result {no run of step matches*}

test missing-figure {a run that printed no such figure fails} -body {
    sheet::values $spec iq iq_ua ss_1v14_m40c
} -returnCodes error -match glob -result {*printed no iq_ua}

test garbled-figure {a figure that is not a number fails} -body {
    sheet::values $spec iq iq_ua tt_1v20_27c
} -returnCodes error -match glob -result {*iq_ua is not a number: 34.6x}

cleanupTests
