# Tests of the flow bench's figures

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. flow metrics.tcl]
set cases [file join $here cases]

proc slacks {check first second} {
    lassign $first corner1 value1
    lassign $second corner2 value2
    set text "\{\n\t\"finish__timing__${check}__ws__corner:$corner1\": $value1,\n"
    append text "\t\"finish__timing__${check}__ws__corner:$corner2\": $value2\n\}\n"
    flow::worst_slack $text $check
}

test known-answer {figures of a hand-made pair of metrics files} -body {
    flow::figures [file join $cases flow_known]
} -result {setup_slack_ns = 9.05182
hold_slack_ns = 0.11523
route_violations = 5}

test setup-worst-slow {the slow corner's lower setup slack is picked} -body {
    slacks setup {slow 1.25} {fast 7.5}
} -result 1.25

test setup-worst-fast {the fast corner's lower setup slack is picked} -body {
    slacks setup {slow 7.5} {fast 1.25}
} -result 1.25

test hold-negative-first {a negative hold slack listed first is picked} -body {
    slacks hold {fast -0.02} {slow 0.3}
} -result -0.02

test hold-negative-second {a negative hold slack listed second is picked} -body {
    slacks hold {slow 0.3} {fast -0.02}
} -result -0.02

test repeated-metric {the later of two antenna counts is read} -body {
    flow::violations "\"detailedroute__route__drc_errors\": 1,\n\"detailedroute__antenna__violating__nets\": 4,\n\"detailedroute__antenna__violating__nets\": 0\n"
} -result 1

test missing-corner {metrics without the fast corner fail} -body {
    flow::figures [file join $cases flow_no_fast]
} -returnCodes error -result {no metric finish__timing__setup__ws__corner:fast}

test garbled-slack {a garbled slack fails} -body {
    flow::figures [file join $cases flow_garbled]
} -returnCodes error -result {metric finish__timing__setup__ws__corner:fast is not a finite number: 9.6-3524}

test untimed-corner {a corner where nothing was timed fails} -body {
    slacks setup {slow 1e+30} {fast 7.5}
} -returnCodes error -match glob -result {*corner:slow is not a finite number: 1e+30}

test fractional-count {a violation count that is not a whole number fails} -body {
    flow::violations "\"detailedroute__route__drc_errors\": 1.5,\n\"detailedroute__antenna__violating__nets\": 0\n"
} -returnCodes error -result {metric detailedroute__route__drc_errors is not a count: 1.5}

test missing-report {a log folder without the reports fails} -body {
    flow::figures [file join $cases no_such_flow]
} -returnCodes error -match glob -result {missing report *6_report.json}

test no-flow {without FLOW_HOME the script fails before the flow and prints no figure} -body {
    set status [catch {
        exec env -u FLOW_HOME [info nameofexecutable] [file join $here .. flow run.tcl] 2>/dev/null
    } output]
    list $status $output
} -result {1 {child process exited abnormally}}

cleanupTests
