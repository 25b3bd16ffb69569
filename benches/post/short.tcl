# short: current limit onset, short-circuit current, recovery and ringing in overload

source [file join [file dirname [info script]] .. lib measure.tcl]

namespace eval short {}

# Load at which vout has fallen 10 mV below its value at 1 mA, from a sweep
# that must reach 15 mA
proc short::onset {load vout} {
    set last [lindex $load end]
    if {$last < 15e-3} {
        error "the load sweep ends at [format %.4g [expr {1000.0 * $last}]] mA, before 15 mA"
    }
    set level [expr {[measure::at $load $vout 1e-3] - 0.010}]
    if {[catch {measure::crossing $load $vout $level fall 1e-3} onset]} {
        error "vout stays within 10 mV of its value at 1 mA up to 15 mA, so the sweep shows no onset"
    }
    return $onset
}

# Figures of the short record as a dict. The short lands and is released where
# its conductance crosses half of its 1 S.
proc short::short_figures {time vout supply short} {
    set land [measure::crossing $time $short 0.5 rise]
    set release [measure::crossing $time $short 0.5 fall $land]
    set span [expr {[lindex $time end] - $release}]
    if {$span < 24e-6} {
        error "the record ends [format %.3g [expr {1e6 * $span}]] us after the release, before 24 us"
    }
    set before [measure::time_mean $time $vout [expr {$land - 0.5e-6}] [expr {$land - 0.1e-6}]]

    # settled current, the last two microseconds before the release in two halves
    set early [measure::time_mean $time $supply [expr {$release - 2.1e-6}] [expr {$release - 1.1e-6}]]
    set late [measure::time_mean $time $supply [expr {$release - 1.1e-6}] [expr {$release - 0.1e-6}]]
    if {abs($late - $early) > 0.01 * abs($late)} {
        error "the current from vin moves from [format %.4g [expr {1000.0 * $early}]] mA\
            to [format %.4g [expr {1000.0 * $late}]] mA over the end of the short, so it has not settled"
    }

    set peak [measure::maximum [measure::window $time $supply $land $release]]
    if {[catch {measure::settle $time $vout $before 0.030 $release} back]} {
        error "vout is not back within 30 mV of [format %.4f $before] V at the end of the record"
    }
    set highest [measure::maximum [measure::window $time $vout $release [lindex $time end]]]
    return [dict create before $before current [expr {($early + $late) / 2}] peak $peak \
        recovery [expr {$back - $release}] overshoot [expr {max(0.0, $highest - $before)}]]
}

# Largest rise of vout above the level that it settles at in overload (the
# mean over the last 2 us), once it has first fallen to that level. A limit
# loop that settles without ringing never comes back above it.
proc short::ring {time vout load} {
    set first [lindex $load 0]
    set step [measure::crossing $time $load [expr {($first + [measure::maximum $load]) / 2}] rise]
    set end [lindex $time end]
    if {$end - $step < 5e-6} {
        error "the overload record ends [format %.3g [expr {1e6 * ($end - $step)}]] us after the step, before 5 us"
    }
    set settled [measure::time_mean $time $vout [expr {$end - 2e-6}] $end]

    # vout is followed from the last sample before the load rises, because a part without a limit
    # can take vout through its settled level within the load's edge
    set from [lindex $time 0]
    foreach x $time value $load {
        if {$value > $first} {
            break
        }
        set from $x
    }
    if {[catch {measure::crossing $time $vout $settled fall $from} reached]} {
        error "vout never falls to its settled level of [format %.4f $settled] V in overload"
    }
    set highest [measure::maximum [measure::window $time $vout $reached $end]]
    return [expr {max(0.0, $highest - $settled)}]
}

# Every figure that its record gives is printed, and the run then fails on any
# that could not be measured.
measure::main {
    set folder [measure::run_dir]
    set failures {}

    if {[catch {
        set sweep [measure::read [file join $folder short_sweep.txt]]
        set onset [short::onset [measure::scale $sweep] [measure::column $sweep vout]]
        measure::emit onset_ma [expr {1000.0 * $onset}]
    } message]} {
        lappend failures $message
    }

    if {[catch {
        set record [measure::read [file join $folder short.txt]]
        set figures [short::short_figures [measure::scale $record] [measure::column $record vout] \
            [measure::column $record supply] [measure::column $record short]]
        measure::emit short_ma [expr {1000.0 * [dict get $figures current]}]
        measure::emit peak_ma [expr {1000.0 * [dict get $figures peak]}]
        measure::emit recovery_us [expr {1e6 * [dict get $figures recovery]}]
        measure::emit overshoot_mv [expr {1000.0 * [dict get $figures overshoot]}]
    } message]} {
        lappend failures $message
    }

    if {[catch {
        set overload [measure::read [file join $folder short_overload.txt]]
        set ring [short::ring [measure::scale $overload] [measure::column $overload vout] \
            [measure::column $overload load]]
        measure::emit overload_ring_mv [expr {1000.0 * $ring}]
    } message]} {
        lappend failures $message
    }

    if {[llength $failures] > 0} {
        error [join $failures "; "]
    }
}
