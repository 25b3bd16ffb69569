# selftest: the sequencer's verdict and the range of fb over the judging clocks

source [file join [file dirname [info script]] .. lib measure.tcl]

# Judging windows: 15 to 20 clocks after each of the five steps, which
# holds every judged decision and the edges that sample them
proc judging_windows {start {period 200e-9}} {
    set windows {}
    for {set step 0} {$step < 5} {incr step} {
        set first [expr {$start + (20 * $step + 15) * $period}]
        lappend windows [list $first [expr {$first + 5 * $period}]]
    }
    return $windows
}

proc selftest_figures {time supply enable finished result feedback} {
    set threshold [expr {0.5 * [lindex $supply end]}]
    set start [measure::crossing $time $enable $threshold rise]
    set stop [measure::crossing $time $enable $threshold fall $start]

    set judged {}
    foreach window [judging_windows $start] {
        lassign $window from to

        # the edge that samples the last judgement also ends the run
        if {$stop < $to - 100e-9} {
            error "test_en fell at [format %.3g $stop] s, before the judging window ending [format %.3g $to] s"
        }
        set to [expr {min($to, $stop)}]
        lappend judged {*}[measure::window $time $feedback $from $to]
    }

    set done [expr {[lindex $finished end] > $threshold}]
    set pass [expr {[lindex $result end] > $threshold}]
    return [list $pass $done [measure::minimum $judged] [measure::maximum $judged]]
}

measure::main {
    set data [measure::read [file join [measure::run_dir] selftest.txt]]
    set columns [list [measure::scale $data]]
    foreach name {supply enable finished result feedback} {
        lappend columns [measure::column $data $name]
    }
    lassign [selftest_figures {*}$columns] pass done low high
    measure::emit pass $pass %d
    measure::emit done $done %d
    measure::emit fb_min_mv [expr {1000.0 * $low}]
    measure::emit fb_max_mv [expr {1000.0 * $high}]
}
