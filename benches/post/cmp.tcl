# Figures of the cmp bench: trip points, kickback, decision time and supply current

source [file join [file dirname [file normalize [info script]]] .. lib measure.tcl]

namespace eval cmp {
    variable step 1e-3
    variable overdrive 5e-3
}

# Every crossing of level, interpolated, rising or falling
proc cmp::crossings {xs ys level direction} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall"
    }
    set found {}
    set previous_x {}
    foreach x $xs y $ys {
        if {$previous_x ne ""} {
            set up [expr {$previous_y < $level && $y >= $level}]
            set down [expr {$previous_y > $level && $y <= $level}]
            if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
                lappend found [expr {$previous_x + ($x - $previous_x) * ($level - $previous_y) / ($y - $previous_y)}]
            }
        }
        set previous_x $x
        set previous_y $y
    }
    return $found
}

# Logic value of a node at time t. A node between 20% and 80% of the swing has
# not settled, which is a failure and not a value.
proc cmp::logic {times values t swing} {
    set v [measure::at $times $values $t]
    if {$v > 0.8 * $swing} {
        return 1
    }
    if {$v < 0.2 * $swing} {
        return 0
    }
    error "output at [format %.4g $v] V is not settled at [format %.4g [expr {$t * 1e9}]] ns"
}

# One decision a clock: the difference at rising edge k against the output at
# edge k + 1, which is when the sequencer samples it. Returns {diffs decisions}.
proc cmp::decisions {times diffs outs edges swing} {
    set diff_list {}
    set decision_list {}
    foreach edge [lrange $edges 0 end-1] next [lrange $edges 1 end] {
        lappend diff_list [measure::at $times $diffs $edge]
        lappend decision_list [cmp::logic $times $outs $next $swing]
    }
    if {[llength $diff_list] == 0} {
        error "no decisions in the record"
    }
    return [list $diff_list $decision_list]
}

# Trip points of a stepped sweep. Only neighbouring decisions one step apart
# count, and a trip lies halfway between them. Returns a list of {position
# direction} with direction up or down for the way the difference moved. An
# output that moves against the difference is an inverted or unstable
# comparator, so it is an error.
proc cmp::trips {diffs decisions step} {
    if {[llength $diffs] != [llength $decisions] || [llength $diffs] < 2} {
        error "trip search needs matching lists of two or more decisions"
    }
    set found {}
    for {set k 1} {$k < [llength $diffs]} {incr k} {
        set before [lindex $diffs [expr {$k - 1}]]
        set after [lindex $diffs $k]
        set delta [expr {$after - $before}]
        if {abs($delta) < 0.5 * $step || abs($delta) > 1.5 * $step} {
            continue
        }
        set old [lindex $decisions [expr {$k - 1}]]
        set new [lindex $decisions $k]
        if {$old == $new} {
            continue
        }
        set position [expr {0.5 * ($before + $after)}]
        set direction [expr {$delta > 0 ? "up" : "down"}]
        if {($direction eq "up") != ($new == 1)} {
            error "output went to $new while the difference went $direction at [format %.4g [expr {$position * 1e3}]] mV"
        }
        lappend found [list $position $direction]
    }
    foreach direction {up down} {
        if {[lsearch -index 1 -exact $found $direction] < 0} {
            error "no trip seen with the difference going $direction"
        }
    }
    return $found
}

# Worst distance of any trip from zero difference
proc cmp::trip_error {trips} {
    set positions {}
    foreach trip $trips {
        lappend positions [lindex $trip 0]
    }
    return [measure::max_deviation $positions 0.0]
}

# Input offset: the mean of the up and down trips, each averaged first
proc cmp::offset {trips} {
    set sums {up 0.0 down 0.0}
    set counts {up 0 down 0}
    foreach trip $trips {
        lassign $trip position direction
        dict set sums $direction [expr {[dict get $sums $direction] + $position}]
        dict incr counts $direction
    }
    foreach direction {up down} {
        if {[dict get $counts $direction] == 0} {
            error "no trip seen with the difference going $direction"
        }
    }
    return [expr {0.5 * ([dict get $sums up] / [dict get $counts up]
                         + [dict get $sums down] / [dict get $counts down])}]
}

# Hysteresis: mean up trip less mean down trip
proc cmp::hysteresis {trips} {
    set up {}
    set down {}
    foreach trip $trips {
        lassign $trip position direction
        lappend $direction $position
    }
    if {[llength $up] == 0 || [llength $down] == 0} {
        error "hysteresis needs trips in both directions"
    }
    return [expr {[tcl::mathop::+ {*}$up] / [llength $up] - [tcl::mathop::+ {*}$down] / [llength $down]}]
}

# Largest movement of a node from its value at each window's start
proc cmp::kick {times values starts ends} {
    if {[llength $starts] == 0 || [llength $starts] != [llength $ends]} {
        error "kick needs matching start and end times"
    }
    set worst 0.0
    foreach start $starts end $ends {
        set base [measure::at $times $values $start]
        foreach value [measure::window $times $values $start $end] {
            set movement [expr {abs($value - $base)}]
            if {$movement > $worst} {
                set worst $movement
            }
        }
    }
    return $worst
}

# Decision time at the overdrive: from each rising edge where the difference
# jumps across zero to +-overdrive and the decision flips with it, to the
# output crossing half swing. An edge whose decision does not follow the sign
# (offset beyond the overdrive) has no delay to give. Returns the delays.
proc cmp::decision_delays {times diffs outs edges swing overdrive} {
    lassign [cmp::decisions $times $diffs $outs $edges $swing] edge_diffs edge_decisions
    set delays {}
    for {set k 1} {$k < [llength $edge_diffs]} {incr k} {
        set diff [lindex $edge_diffs $k]
        set previous [lindex $edge_diffs [expr {$k - 1}]]
        if {$diff * $previous >= 0 || abs(abs($diff) - $overdrive) > 0.1 * $overdrive} {
            continue
        }
        set decision [lindex $edge_decisions $k]
        if {$decision != ($diff > 0) || $decision == [lindex $edge_decisions [expr {$k - 1}]]} {
            continue
        }
        set edge [lindex $edges $k]
        set direction [expr {$decision ? "rise" : "fall"}]
        set crossing [measure::crossing $times $outs [expr {0.5 * $swing}] $direction $edge]
        if {$crossing > [lindex $edges [expr {$k + 1}]]} {
            error "output crossed after the next edge"
        }
        lappend delays [expr {$crossing - $edge}]
    }
    return $delays
}

# The whole record: returns a dict of figures
proc cmp::analyse {path} {
    variable step
    variable overdrive

    set data [measure::read $path]
    set times [measure::column $data time]
    set clock [measure::column $data v(clk)]
    set enable [measure::column $data v(en)]
    set diffs [measure::column $data v(s)]
    set bias [measure::column $data v(ibias)]
    foreach side {lo hi} {
        set outs($side) [measure::column $data v(out_$side)]
        set fb($side) [measure::column $data v(fb_$side)]
        set current($side) [measure::column $data i(vmeter_$side)]
    }
    set swing [measure::maximum $clock]
    if {$swing < 0.5} {
        error "clock never rises"
    }

    # clock edges, split at the enable
    set enabled [measure::crossing $times $enable [expr {0.5 * $swing}] rise]
    set rises [cmp::crossings $times $clock [expr {0.5 * $swing}] rise]
    set falls [cmp::crossings $times $clock [expr {0.5 * $swing}] fall]
    set off_edges {}
    set on_edges {}
    foreach edge $rises {
        if {$edge < $enabled} {
            lappend off_edges $edge
        } else {
            lappend on_edges $edge
        }
    }
    if {[llength $off_edges] < 2 || [llength $on_edges] < 8} {
        error "too few clock edges: [llength $off_edges] with en low, [llength $on_edges] with en high"
    }

    # evaluation windows, rising edge to the next falling edge
    set starts {}
    set ends {}
    foreach edge [lrange $on_edges 0 end-1] {
        foreach fall $falls {
            if {$fall > $edge} {
                lappend starts $edge
                lappend ends $fall
                break
            }
        }
    }

    set figures [dict create trip_err_mv 0.0 kick_mv 0.0 enable_kick_mv 0.0 i_off_na -1e99 i_on_ua -1e99]
    set delays {}
    foreach side {lo hi} {
        lassign [cmp::decisions $times $diffs $outs($side) $on_edges $swing] side_diffs side_decisions
        set trips [cmp::trips $side_diffs $side_decisions $step]
        set error_mv [expr {1e3 * [cmp::trip_error $trips]}]
        dict set figures offset_${side}_mv [expr {1e3 * [cmp::offset $trips]}]
        dict set figures hyst_${side}_mv [expr {1e3 * [cmp::hysteresis $trips]}]
        if {$error_mv > [dict get $figures trip_err_mv]} {
            dict set figures trip_err_mv $error_mv
        }

        set kick_mv [expr {1e3 * [cmp::kick $times $fb($side) $starts $ends]}]
        if {$kick_mv > [dict get $figures kick_mv]} {
            dict set figures kick_mv $kick_mv
        }
        set enable_mv [expr {1e3 * [cmp::kick $times $fb($side) $enabled [lindex $on_edges 0]]}]
        if {$enable_mv > [dict get $figures enable_kick_mv]} {
            dict set figures enable_kick_mv $enable_mv
        }

        lappend delays {*}[cmp::decision_delays $times $diffs $outs($side) $on_edges $swing $overdrive]

        set off_na [expr {1e9 * [measure::time_mean $times $current($side) [lindex $off_edges 0] [lindex $off_edges end]]}]
        set on_ua [expr {1e6 * [measure::time_mean $times $current($side) [lindex $on_edges 2] [lindex $on_edges end]]}]
        if {$off_na > [dict get $figures i_off_na]} {
            dict set figures i_off_na $off_na
        }
        if {$on_ua > [dict get $figures i_on_ua]} {
            dict set figures i_on_ua $on_ua
        }
    }

    dict set figures ibias_kick_mv [expr {1e3 * [cmp::kick $times $bias $starts $ends]}]
    if {[llength $delays] > 0} {
        dict set figures t_decide_ns [expr {1e9 * [measure::maximum $delays]}]
    }
    return $figures
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    measure::main {
        set figures [cmp::analyse [file join [measure::run_dir] cmp.txt]]
        foreach name {trip_err_mv offset_lo_mv offset_hi_mv hyst_lo_mv hyst_hi_mv kick_mv
                      enable_kick_mv ibias_kick_mv i_off_na i_on_ua} {
            measure::emit $name [dict get $figures $name]
        }
        if {[dict exists $figures t_decide_ns]} {
            measure::emit t_decide_ns [dict get $figures t_decide_ns]
        } else {
            puts stderr "t_decide_ns not measured: no decision at the 5 mV overdrive followed its sign"
        }
    }
}
