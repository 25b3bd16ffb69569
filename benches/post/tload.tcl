# tload: settled current of each code, and what each change of code does to the load and the bias

source [file join [file dirname [file normalize [info script]]] .. lib measure.tcl]

namespace eval tload {
    # bits that change within this time are one switching event
    variable skew 100e-9
    # settled currents are averaged over the last microsecond of a code, which
    # ends one skew window before the next event because a switch turns off
    # before its bit crosses half swing
    variable average 1e-6
    # the tail is read this long after an event
    variable delay 1e-6
    # The load is averaged over this long before its peak is taken. The bit
    # inverters draw a few tens of fC from vout within a nanosecond at each
    # edge, which the output capacitor carries and the loop never sees.
    variable window 20e-9
}

# Code on the tl pins at every sample, each bit high above half the highest level seen
proc tload::codes {bits} {
    set top 0.0
    foreach bit $bits {
        set top [expr {max($top, [measure::maximum $bit])}]
    }
    if {$top < 0.5} {
        error "no tl bit ever rises above 0.5 V"
    }
    set threshold [expr {$top / 2.0}]
    set codes {}
    foreach b0 [lindex $bits 0] b1 [lindex $bits 1] b2 [lindex $bits 2] b3 [lindex $bits 3] {
        if {$b3 eq ""} {
            error "the tl columns differ in length"
        }
        set code 0
        foreach value [list $b0 $b1 $b2 $b3] weight {1 2 4 8} {
            if {$value > $threshold} {
                incr code $weight
            }
        }
        lappend codes $code
    }
    return $codes
}

# Switching events as {time from to}, each timed at the last sample of the old
# code. A change that reverts within the skew window is a glitch and is dropped.
proc tload::events {time codes} {
    variable skew
    set events {}
    set current [lindex $codes 0]
    set count [llength $time]
    set i 1
    while {$i < $count} {
        if {[lindex $codes $i] == $current} {
            incr i
            continue
        }
        set start [lindex $time [expr {$i - 1}]]
        set first [lindex $time $i]
        set j $i
        while {$j < $count - 1 && [lindex $time $j] < $first + $skew} {
            incr j
        }
        set next [lindex $codes $j]
        if {$next != $current} {
            lappend events [list $start $current $next]
            set current $next
        }
        set i [expr {$j + 1}]
    }
    return $events
}

# Holds between events as {code start end}, the first from the start of the
# record and the last to its end
proc tload::holds {time events} {
    set holds [list [list [lindex $events 0 1] [lindex $time 0] [lindex $events 0 0]]]
    foreach event $events following [lrange $events 1 end] {
        set end [expr {$following eq "" ? [lindex $time end] : [lindex $following 0]}]
        lappend holds [list [lindex $event 2] [lindex $event 0] $end]
    }
    return $holds
}

# Mean of a signal over the last averaging window of a hold
proc tload::hold_mean {time signal start end} {
    variable average
    variable skew
    set stop [expr {$end - $skew}]
    return [measure::time_mean $time $signal [expr {$stop - $average}] $stop]
}

# Settled load current of every code held between events, as a dict from
# code to a list of values, one for each time the code was held
proc tload::settled {time current events} {
    variable average
    variable skew
    set result [dict create]
    foreach hold [tload::holds $time $events] {
        lassign $hold code start end
        if {$end - $start < 2 * $average + $skew} {
            error "code $code is held for only [format %.3g [expr {1e6 * ($end - $start)}]] us"
        }
        dict lappend result $code [tload::hold_mean $time $current $start $end]
    }
    return $result
}

# Largest difference, in percent, between one hold of a code and the mean of
# all holds of that code. Code 0 is leakage and is left out.
proc tload::repeat {currents} {
    set worst 0.0
    dict for {code values} $currents {
        if {$code == 0} {
            continue
        }
        set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
        if {$mean <= 0} {
            error "code $code draws no current"
        }
        foreach value $values {
            set worst [expr {max($worst, 100.0 * abs($value - $mean) / $mean)}]
        }
    }
    return $worst
}

# Mean of a signal over the window that ends at each sample, by trapezoids;
# samples closer to the start than the window get the mean since the start
proc tload::running_mean {time signal width} {
    set count [llength $time]
    if {$count != [llength $signal]} {
        error "time and signal differ in length"
    }
    # area from the first sample up to each sample
    set areas {0.0}
    for {set i 1} {$i < $count} {incr i} {
        set h [expr {[lindex $time $i] - [lindex $time $i-1]}]
        lappend areas [expr {[lindex $areas end] + 0.5 * $h * ([lindex $signal $i] + [lindex $signal $i-1])}]
    }
    set means [list [lindex $signal 0]]
    set j 0
    for {set i 1} {$i < $count} {incr i} {
        set t [lindex $time $i]
        set from [expr {max([lindex $time 0], $t - $width)}]
        while {[lindex $time $j+1] <= $from} {
            incr j
        }
        # area up to the window start, within the sample pair j, j+1
        set ta [lindex $time $j]
        set ya [lindex $signal $j]
        set span [expr {[lindex $time $j+1] - $ta}]
        set yf [expr {$span > 0 ? $ya + ([lindex $signal $j+1] - $ya) * ($from - $ta) / $span : $ya}]
        set start [expr {[lindex $areas $j] + 0.5 * ($from - $ta) * ($ya + $yf)}]
        if {$t > $from} {
            lappend means [expr {([lindex $areas $i] - $start) / ($t - $from)}]
        } else {
            lappend means [lindex $signal $i]
        }
    }
    return $means
}

# Highest load current from each event to the next, as {from to peak}, the
# load averaged over the window first
proc tload::peaks {time current events} {
    variable window
    set current [tload::running_mean $time $current $window]
    set peaks {}
    foreach hold [lrange [tload::holds $time $events] 1 end] event $events {
        lassign $hold code start end
        lappend peaks [list [lindex $event 1] [lindex $event 2] \
            [measure::maximum [measure::window $time $current $start $end]]]
    }
    return $peaks
}

# Worst peak of each kind of step, as a dict from {from to} to the peak, in
# the order the steps first occur
proc tload::step_peaks {peaks} {
    set worst [dict create]
    foreach peak $peaks {
        lassign $peak from to value
        set step [list $from $to]
        if {![dict exists $worst $step] || $value > [dict get $worst $step]} {
            dict set worst $step $value
        }
    }
    return $worst
}

# Time from 10 % to 90 % of the change in load current, for each event that
# only adds bits or only drops them, as {from to seconds}. The levels are the
# settled currents of the old and the new hold, and the crossings are taken on
# the load averaged over the window. A change of code that swaps bits moves
# two groups of sinks at once, so its edge says nothing of one.
proc tload::edges {time current events} {
    variable window
    set smooth [tload::running_mean $time $current $window]
    set edges {}
    set holds [tload::holds $time $events]
    foreach before [lrange $holds 0 end-1] after [lrange $holds 1 end] event $events {
        lassign $event start from to
        set common [expr {$from & $to}]
        if {$common != $from && $common != $to} {
            continue
        }
        set old [tload::hold_mean $time $current {*}[lrange $before 1 2]]
        set new [tload::hold_mean $time $current {*}[lrange $after 1 2]]
        set direction [expr {$new > $old ? "rise" : "fall"}]
        set low [measure::crossing $time $smooth [expr {$old + 0.1 * ($new - $old)}] $direction $start]
        set high [measure::crossing $time $smooth [expr {$old + 0.9 * ($new - $old)}] $direction $start]
        lappend edges [list $from $to [expr {$high - $low}]]
    }
    if {[llength $edges] == 0} {
        error "no change of code only adds or only drops bits"
    }
    return $edges
}

# Worst deviation of a signal, from its mean over the microsecond before an
# event, anywhere between that event and the next
proc tload::excursion {time signal events} {
    variable average
    variable skew
    set worst 0.0
    foreach hold [lrange [tload::holds $time $events] 1 end] {
        lassign $hold code start end
        set stop [expr {$start - $skew}]
        set before [measure::time_mean $time $signal [expr {$stop - $average}] $stop]
        set worst [expr {max($worst,
            [measure::max_deviation [measure::window $time $signal $start $end] $before])}]
    }
    return $worst
}

# Worst deviation of the tail current, in percent, a delay after each event,
# from its mean over the microsecond before that event
proc tload::kick {time tail events} {
    variable average
    variable skew
    variable delay
    set worst {}
    foreach event $events {
        set start [lindex $event 0]
        if {$start + $delay > [lindex $time end]} {
            error "the record ends within [format %.3g [expr {1e6 * $delay}]] us of the event at [format %.4g [expr {1e6 * $start}]] us"
        }
        set stop [expr {$start - $skew}]
        set before [measure::time_mean $time $tail [expr {$stop - $average}] $stop]
        if {$before <= 0} {
            error "the tail carries no current before the event at [format %.4g [expr {1e6 * $start}]] us"
        }
        set after [measure::at $time $tail [expr {$start + $delay}]]
        set deviation [expr {100.0 * abs($after - $before) / $before}]
        if {$worst eq "" || $deviation > $worst} {
            set worst $deviation
        }
    }
    return $worst
}

measure::main {
    set data [measure::read [file join [measure::run_dir] tload.txt]]
    set time [measure::scale $data]
    set bits {}
    foreach name {tl0 tl1 tl2 tl3} {
        lappend bits [measure::column $data $name]
    }
    set events [tload::events $time [tload::codes $bits]]
    if {[llength $events] == 0} {
        error "the code never changes"
    }
    set load [measure::column $data iload]
    set currents [tload::settled $time $load $events]
    foreach code {0 1 15} {
        if {![dict exists $currents $code]} {
            error "code $code is never held"
        }
    }
    set repeat [tload::repeat $currents]
    set peaks [tload::peaks $time $load $events]
    set edges [tload::edges $time $load $events]
    set bias_kick [tload::excursion $time [measure::column $data bias] $events]
    set tail_kick [tload::kick $time [measure::column $data itail] $events]

    foreach code [lsort -integer [dict keys $currents]] {
        set values [dict get $currents $code]
        if {$code == 0} {
            measure::emit i_off_ua [expr {1e6 * [measure::maximum $values]}]
        } else {
            set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
            measure::emit i_code${code}_ma [expr {1e3 * $mean}]
        }
    }
    measure::emit i_repeat_pct $repeat

    dict for {step value} [tload::step_peaks $peaks] {
        measure::emit i_peak_[join $step _]_ma [expr {1e3 * $value}]
    }
    measure::emit i_peak_ma [expr {1e3 * [measure::maximum [lmap peak $peaks {lindex $peak 2}]]}]

    set times [lmap edge $edges {lindex $edge 2}]
    measure::emit t_edge_min_us [expr {1e6 * [measure::minimum $times]}]
    measure::emit t_edge_max_us [expr {1e6 * [measure::maximum $times]}]
    measure::emit bias_kick_mv [expr {1e3 * $bias_kick}]
    measure::emit ibias_kick_pct $tail_kick
}
