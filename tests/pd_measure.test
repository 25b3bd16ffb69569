# Tests of the power-down bench measurements

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. benches post pd.tcl]
source $script
set cases [file join $here cases]

# Run the post script on a case folder as signoff would; returns {status output}
proc run_post {folder} {
    set status [catch {
        exec env SIGNOFF_DIR=$folder [info nameofexecutable] $::script 2>@1
    } output]
    return [list $status $output]
}

# The known record as rows of time, supply, vout, en and load_on
set channel [open [file join $cases pd_known pd.txt]]
set known_rows [lrange [split [string trim [read $channel]] \n] 1 end]
close $channel

# Figures of the known record with some fields changed; each change is
# {time column value}, the column counted from 1 for supply
proc figures_with {changes} {
    set rows $::known_rows
    foreach change $changes {
        lassign $change time column value
        set found 0
        for {set i 0} {$i < [llength $rows]} {incr i} {
            if {[lindex $rows $i 0] == $time} {
                lset rows $i $column $value
                set found 1
            }
        }
        if {!$found} {
            error "no row at $time"
        }
    }
    return [figures_of $rows]
}

# Figures of the known record cut after the row at time last
proc figures_until {last} {
    set rows {}
    foreach row $::known_rows {
        if {[lindex $row 0] > $last} {
            break
        }
        lappend rows $row
    }
    return [figures_of $rows]
}

proc figures_of {rows} {
    set columns {{} {} {} {} {}}
    foreach row $rows {
        foreach value $row index {0 1 2 3 4} {
            lset columns $index end+1 $value
        }
    }
    return [pd::figures {*}$columns]
}

# Rows from 17.5 to 35.9 us, where vout has settled
set settled_times {1.75e-05 2.5e-05 3.4e-05 3.59e-05}

test known-answer {off current over the two microseconds before the load, ramp peak, start, overshoot, peak current and discharge} -body {
    run_post [file join $cases pd_known]
} -result {0 {i_off_ua = 0.4
vout_ramp_mv = 40
t_start_us = 1.899
overshoot_mv = 50
i_peak_ma = 3
t_off_us = 1.199}}

test peak-current-later {the larger of two current peaks counts when it comes second} -body {
    dict get [figures_with {{1.75e-05 1 3.5e-3}}] peak
} -result 3.5e-3

test peak-current-first {the larger of two current peaks counts when it comes first} -body {
    dict get [figures_with {{1.6e-05 1 3.5e-3} {1.75e-05 1 3e-3}}] peak
} -result 3.5e-3

test overshoot-later {the larger of two peaks of vout counts when it comes second} -body {
    format %.4f [dict get [figures_with {{1.75e-05 2 1.07}}] overshoot]
} -result 0.0700

test overshoot-first {the larger of two peaks of vout counts when it comes first} -body {
    format %.4f [dict get [figures_with {{1.65e-05 2 1.07} {1.75e-05 2 1.05}}] overshoot]
} -result 0.0700

test ramp-peak-later {the larger of two peaks while vin ramps counts when it comes second} -body {
    dict get [figures_with {{5e-06 2 0.01} {6e-06 2 0.04}}] ramp_peak
} -result 0.04

test ramp-peak-first {the larger of two peaks while vin ramps counts when it comes first} -body {
    dict get [figures_with {{5e-06 2 0.04} {6e-06 2 0.01}}] ramp_peak
} -result 0.04

test start-out-of-regulation {vout that ends 100 mV low gives no start time and no overshoot} -body {
    set changes {}
    foreach time $settled_times {
        lappend changes [list $time 2 0.9]
    }
    set figures [figures_with $changes]
    list [dict exists $figures start] [dict exists $figures overshoot] [llength [dict get $figures notes]]
} -result {0 0 1}

test no-discharge {vout that stays up after en falls gives no discharge time} -body {
    set figures [figures_with {{3.83e-05 2 1.0} {4e-05 2 1.0}}]
    list [dict exists $figures discharge] [dict get $figures notes]
} -result {0 {{t_off_us not printed: vout never falls below 0.1 V in the 3 us of the record after en falls}}}

test discharge-stopped {a run stopped at the first point below 0.1 V gives the discharge of the whole record} -body {
    format %.4e [dict get [figures_until 3.83e-05] discharge]
} -result 1.1990e-06

test discharge-cut-short {a record that ends after en falls but before vout is below 0.1 V gives no discharge time} -body {
    set figures [figures_until 3.73e-05]
    list [dict exists $figures discharge] [dict get $figures notes]
} -result {0 {{t_off_us not printed: vout never falls below 0.1 V in the 0.299 us of the record after en falls}}}

test record-ends-before-en-falls {a record that ends before en falls fails} -body {
    figures_until 3.7e-05
} -returnCodes error -result {no fall crossing of 0.6}

test stopped-record {the post script gives every figure from a run stopped at the discharge} -body {
    run_post [file join $cases pd_stopped]
} -result {0 {i_off_ua = 0.4
vout_ramp_mv = 40
t_start_us = 1.899
overshoot_mv = 50
i_peak_ma = 3
t_off_us = 1.199}}

test en-never-rises {a record in which en stays low fails} -body {
    set changes {}
    foreach time {1.5002e-05 1.53e-05 1.6e-05 1.65e-05 1.75e-05 2.5e-05 3.4e-05 3.59e-05 3.6e-05 3.65e-05 3.7e-05} {
        lappend changes [list $time 3 0]
    }
    figures_with $changes
} -returnCodes error -result {en never rises}

test load-after-en {a load switched on after en rises fails} -body {
    figures_with {{1.405e-05 4 0} {1.41e-05 4 0} {1.5e-05 4 0} {1.5002e-05 4 0} {1.53e-05 4 1}}
} -returnCodes error -match glob -result {the load must be switched on before en rises*}

test missing-record {a run folder without pd.txt fails} -body {
    run_post [file join $cases pd_none]
} -match glob -result {1 {measurement failed: missing data file *pd.txt*}}

test garbled-record {text in the record fails} -body {
    run_post [file join $cases pd_garbled]
} -match glob -result {1 {measurement failed: *pd.txt line 17: '1.0000000000e+0O' is not a number*}}

cleanupTests
