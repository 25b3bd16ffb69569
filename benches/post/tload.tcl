# tload: settled current of each code and the kick on the EA tail after each switching edge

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

# Settled load current of every code held between events, as a dict from
# code to a list of values, one for each time the code was held
proc tload::settled {time current events} {
    variable average
    variable skew
    set first [lindex $events 0 0]
    set segments [list [list [lindex $events 0 1] [lindex $time 0] $first]]
    foreach event $events following [lrange $events 1 end] {
        set end [expr {$following eq "" ? [lindex $time end] : [lindex $following 0]}]
        lappend segments [list [lindex $event 2] [lindex $event 0] $end]
    }
    set result [dict create]
    foreach segment $segments {
        lassign $segment code start end
        if {$end - $start < 2 * $average + $skew} {
            error "code $code is held for only [format %.3g [expr {1e6 * ($end - $start)}]] us"
        }
        set stop [expr {$end - $skew}]
        dict lappend result $code [measure::time_mean $time $current [expr {$stop - $average}] $stop]
    }
    return $result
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
    set currents [tload::settled $time [measure::column $data iload] $events]

    foreach code {1 15} {
        if {![dict exists $currents $code]} {
            error "code $code is never held"
        }
    }
    if {![dict exists $currents 0]} {
        error "code 0 is never held"
    }
    set kick [tload::kick $time [measure::column $data itail] $events]

    foreach code [lsort -integer [dict keys $currents]] {
        if {$code != 0 && [llength [dict get $currents $code]] > 1} {
            error "code $code is held more than once"
        }
    }
    foreach code [lsort -integer [dict keys $currents]] {
        set values [dict get $currents $code]
        if {$code == 0} {
            measure::emit i_off_ua [expr {1e6 * [measure::maximum $values]}]
        } else {
            measure::emit i_code${code}_ma [expr {1e3 * [lindex $values 0]}]
        }
    }
    measure::emit ibias_kick_pct $kick
}
