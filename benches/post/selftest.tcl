# selftest: the sequencer's verdict, the range of fb over the judging clocks and the movement of vout

source [file join [file dirname [info script]] .. lib measure.tcl]

# Judging windows: 15 to 20 clocks after each of the five upward steps, which
# holds every judged decision and the edges that sample them
proc judging_windows {start {period 200e-9}} {
    set windows {}
    for {set step 0} {$step < 5} {incr step} {
        set first [expr {$start + (20 * $step + 15) * $period}]
        lappend windows [list $first [expr {$first + 5 * $period}]]
    }
    return $windows
}

# Verdict, done, and the lowest and highest fb over the judging windows. A run
# that en ended has no judged range, and both of those come back empty.
proc selftest_figures {time supply power enable finished result feedback} {
    set threshold [expr {0.5 * [lindex $supply end]}]
    set start [measure::crossing $time $enable $threshold rise]
    set stop [measure::crossing $time $enable $threshold fall $start]
    set done [expr {[lindex $finished end] > $threshold}]
    set pass [expr {[lindex $result end] > $threshold}]

    set windows [judging_windows $start]
    set last [lindex $windows end 1]
    if {[lindex $power end] < $threshold && ![catch {measure::crossing $time $power $threshold fall $start} dropped]
            && $dropped < $last} {
        return [list $pass $done {} {}]
    }

    set judged {}
    foreach window $windows {
        lassign $window from to

        # the edge that samples the last judgement also starts the ramp-down
        if {$stop < $to - 100e-9} {
            error "test_en fell at [format %.3g $stop] s, before the judging window ending [format %.3g $to] s"
        }
        set to [expr {min($to, $stop)}]
        lappend judged {*}[measure::window $time $feedback $from $to]
    }
    return [list $pass $done [measure::minimum $judged] [measure::maximum $judged]]
}

# Largest distance of vout from 1.000 V from the rise of start until a tail after
# done rises, or {} when the record ends before that
proc vout_movement {time supply begin finished output {tail 5e-6}} {
    set threshold [expr {0.5 * [lindex $supply end]}]
    set from [measure::crossing $time $begin $threshold rise]
    if {[catch {measure::crossing $time $finished $threshold rise $from} done]} {
        return {}
    }
    set to [expr {$done + $tail}]
    if {[lindex $time end] < $to} {
        return {}
    }
    return [measure::max_deviation [measure::window $time $output $from $to] 1.0]
}

measure::main {
    set data [measure::read [file join [measure::run_dir] selftest.txt]]
    set time [measure::scale $data]
    foreach name {supply power begin enable finished result feedback output} {
        set $name [measure::column $data $name]
    }
    lassign [selftest_figures $time $supply $power $enable $finished $result $feedback] pass done low high
    measure::emit pass $pass %d
    measure::emit done $done %d
    if {$low eq ""} {
        puts "fb_min_mv and fb_max_mv not printed: en fell before the last judged clock"
    } else {
        measure::emit fb_min_mv [expr {1000.0 * $low}]
        measure::emit fb_max_mv [expr {1000.0 * $high}]
    }
    set movement [vout_movement $time $supply $begin $finished $output]
    if {$movement eq ""} {
        puts "vout_dev_mv not printed: the record ends less than 5 us after done"
    } else {
        measure::emit vout_dev_mv [expr {1000.0 * $movement}]
    }
}
