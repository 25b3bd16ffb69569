# Tests of the short bench measurements

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. benches post short.tcl]
source $script
set cases [file join $here cases]

# Run the post script on a case folder as signoff would; returns {status output}
proc run_post {folder} {
    set status [catch {
        exec env SIGNOFF_DIR=$folder [info nameofexecutable] $::script 2>@1
    } output]
    return [list $status $output]
}

# Rows of one record of the known case, without its names
proc known_rows {name} {
    set channel [open [file join $::cases short_known $name]]
    set rows [lrange [split [string trim [read $channel]] \n] 1 end]
    close $channel
    return $rows
}

set sweep_rows [known_rows short_sweep.txt]
set short_rows [known_rows short.txt]
set overload_rows [known_rows short_overload.txt]

# Rows with some fields changed; each change is {x column value}, the column
# counted from 1 for the first after the scale
proc changed {rows changes} {
    foreach change $changes {
        lassign $change x column value
        set found 0
        for {set i 0} {$i < [llength $rows]} {incr i} {
            if {[lindex $rows $i 0] == $x} {
                lset rows $i $column $value
                set found 1
            }
        }
        if {!$found} {
            error "no row at $x"
        }
    }
    return $rows
}

# Rows up to and including the one at x = last
proc until {rows last} {
    set kept {}
    foreach row $rows {
        if {[lindex $row 0] > $last} {
            break
        }
        lappend kept $row
    }
    return $kept
}

proc columns {rows} {
    set count [llength [lindex $rows 0]]
    set columns [lrepeat $count {}]
    foreach row $rows {
        for {set i 0} {$i < $count} {incr i} {
            lset columns $i end+1 [lindex $row $i]
        }
    }
    return $columns
}

proc onset_of {rows} {
    lassign [columns $rows] load vout
    return [short::onset $load $vout]
}

proc short_of {rows} {
    return [short::short_figures {*}[columns $rows]]
}

proc ring_of {rows} {
    return [short::ring {*}[columns $rows]]
}

proc rounded {value} {
    return [format %.4g $value]
}

test known-answer {onset, settled and peak current, recovery, overshoot and ring-back of the known records} -body {
    run_post [file join $cases short_known]
} -result {0 {onset_ma = 4.333
short_ma = 6
peak_ma = 60
recovery_us = 1.318
overshoot_mv = 50
overload_ring_mv = 4}}

# onset

test onset-interpolated {the onset lies where vout crosses 10 mV below its value at 1 mA} -body {
    rounded [onset_of [changed $sweep_rows {{4.0000000000e-03 1 0.9970}}]]
} -result 0.004412

test onset-from-1ma {the level follows vout at 1 mA, not at no load} -body {
    rounded [onset_of [changed $sweep_rows {{1.0000000000e-03 1 1.0050} {0.0000000000e+00 1 1.0100}}]]
} -result 0.004

test onset-none {vout that stays within 10 mV up to 15 mA gives no onset} -body {
    set changes {}
    foreach row $sweep_rows {
        lappend changes [list [lindex $row 0] 1 0.9995]
    }
    onset_of [changed $sweep_rows $changes]
} -returnCodes error -result {vout stays within 10 mV of its value at 1 mA up to 15 mA, so the sweep shows no onset}

test onset-sweep-short {a sweep that ends before 15 mA fails, even with an onset in it} -body {
    onset_of [until $sweep_rows 1.4e-2]
} -returnCodes error -result {the load sweep ends at 14 mA, before 15 mA}

# short

test short-current-late {the settled current is the mean over the end of the short, not its start} -body {
    rounded [dict get [short_of [changed $short_rows {{2.0000000000e-06 2 9e-3}}]] current]
} -result 0.006

test short-current-moving {a current that still moves at the end of the short fails} -body {
    short_of [changed $short_rows {{5.0000000000e-06 2 6.5e-3} {6.0100000000e-06 2 7e-3}}]
} -returnCodes error -match glob -result {the current from vin moves from 6.* mA to 6.* mA over the end of the short, so it has not settled}

test peak-later {the larger of two current peaks counts when it comes second} -body {
    rounded [dict get [short_of [changed $short_rows {{1.1000000000e-06 2 0.075}}]] peak]
} -result 0.075

test peak-first {the larger of two current peaks counts when it comes first} -body {
    rounded [dict get [short_of [changed $short_rows {{1.0100000000e-06 2 0.075} {1.1000000000e-06 2 0.06}}]] peak]
} -result 0.075

test peak-not-before {current before the short lands is not its peak} -body {
    rounded [dict get [short_of [changed $short_rows {{5.0000000000e-07 2 0.09}}]] peak]
} -result 0.06

test recovery-from-below {vout coming up into the band for good times the recovery} -body {
    rounded [dict get [short_of [changed $short_rows {{7.0000000000e-06 1 0.95}}]] recovery]
} -result 1.128e-06

test recovery-leaves-again {vout that leaves the band after entering it moves the recovery later} -body {
    rounded [dict get [short_of [changed $short_rows {{9.0000000000e-06 1 0.96}}]] recovery]
} -result 5.735e-06

test recovery-never {vout that is not back within 30 mV at the end fails} -body {
    short_of [changed $short_rows {{3.1000000000e-05 1 0.96}}]
} -returnCodes error -result {vout is not back within 30 mV of 1.0000 V at the end of the record}

test overshoot-later {the larger of two rises of vout counts when it comes second} -body {
    rounded [dict get [short_of [changed $short_rows {{9.0000000000e-06 1 1.025} {2.0000000000e-05 1 1.07}}]] overshoot]
} -result 0.07

test overshoot-first {the larger of two rises of vout counts when it comes first} -body {
    rounded [dict get [short_of [changed $short_rows {{7.0000000000e-06 1 1.07} {9.0000000000e-06 1 1.025}}]] overshoot]
} -result 0.07

test overshoot-none {vout that never rises above its level before the short gives no overshoot} -body {
    dict get [short_of [changed $short_rows {{7.0000000000e-06 1 0.999} {7.5000000000e-06 1 0.999}}]] overshoot
} -result 0.0

test short-cut {a record that ends at 20 us, 14 us after the release, fails} -body {
    short_of [until $short_rows 2e-5]
} -returnCodes error -result {the record ends 14 us after the release, before 24 us}

test short-never-released {a record in which the short never opens fails} -body {
    set changes {}
    foreach row $short_rows {
        if {[lindex $row 0] > 6e-6} {
            lappend changes [list [lindex $row 0] 3 1]
        }
    }
    short_of [changed $short_rows $changes]
} -returnCodes error -result {no fall crossing of 0.5}

# overload

test ring-later {the larger of two rises above the settled level counts when it comes second} -body {
    rounded [ring_of [changed $overload_rows {{1.5000000000e-06 1 0.132} {2.0000000000e-06 1 0.135}}]]
} -result 0.005

test ring-first {the larger of two rises above the settled level counts when it comes first} -body {
    rounded [ring_of [changed $overload_rows {{1.5000000000e-06 1 0.135} {2.0000000000e-06 1 0.132}}]]
} -result 0.005

test ring-none {vout that settles from below without rising past its level gives no ring-back} -body {
    ring_of [changed $overload_rows {{1.5000000000e-06 1 0.129} {1.7000000000e-06 1 0.1295}}]
} -result 0.0

test ring-from-above {vout that settles from above without a dip gives no ring-back} -body {
    ring_of [changed $overload_rows {{1.1000000000e-06 1 0.14} {1.3000000000e-06 1 0.136} {1.5000000000e-06 1 0.134}
        {1.7000000000e-06 1 0.133} {2.0000000000e-06 1 0.132} {4.0000000000e-06 1 0.1305} {7.0000000000e-06 1 0.1295}}]
} -result 0.0

test ring-not-the-fall {the fall from 1 V before vout first reaches its level is not ring-back} -body {
    rounded [ring_of [changed $overload_rows {{1.1000000000e-06 1 0.3} {1.3000000000e-06 1 0.126}}]]
} -result 0.004

test ring-fall-in-edge {vout that falls through its settled level within the load's edge is followed from there} -body {
    rounded [ring_of [changed $overload_rows {{1.0100000000e-06 1 0.12} {1.1000000000e-06 1 0.12}}]]
} -result 0.004

test ring-cut {an overload record that ends under 3 us after the step fails} -body {
    ring_of [until $overload_rows 4e-6]
} -returnCodes error -result {the overload record ends 2.99 us after the step, before 5 us}

# files

test missing-records {a run folder without the records fails} -body {
    run_post [file join $cases short_none]
} -match glob -result {1 {measurement failed: missing data file *short_sweep.txt; missing data file *short.txt; missing data file *short_overload.txt*}}

test garbled-record {text in the short's record fails the run, and the other records still print} -body {
    run_post [file join $cases short_garbled]
} -match glob -result {1 {onset_ma = 4.333
overload_ring_mv = 4
measurement failed: *short.txt line 9: '6.0000000000e-0E' is not a number*}}

cleanupTests
