# mux: worst excursion of vout from its settled value over every selection case

source [file join [file dirname [file normalize [info script]]] .. lib measure.tcl]

namespace eval mux {
    # the records the deck writes
    variable records {fb_low fb_high gate_low gate_high stepped_low stepped_high}
    # every case and the record it is read from; vout from 00 is the start of a stepped record
    variable cases {
        vout_low stepped_low vout_high stepped_high
        fb_low fb_low fb_high fb_high gate_low gate_low gate_high gate_high
        stepped_low stepped_low stepped_high stepped_high
    }
    # the settled value is the mean over this long before the first msel edge
    variable settle 1e-6
}

# Half of the highest level that either msel bit reaches
proc mux::level {msel0 msel1} {
    set top [expr {max([measure::maximum $msel0], [measure::maximum $msel1])}]
    if {$top < 0.5} {
        error "msel never rises above 0.5 V"
    }
    return [expr {$top / 2.0}]
}

# Time of the first msel edge: either bit crossing half of the highest level seen
proc mux::first_edge {time msel0 msel1} {
    set level [mux::level $msel0 $msel1]
    set edges {}
    foreach bit [list $msel0 $msel1] {
        if {![catch {measure::crossing $time $bit $level rise} edge]} {
            lappend edges $edge
        }
    }
    if {[llength $edges] == 0} {
        error "msel never switches"
    }
    return [measure::minimum $edges]
}

# Worst absolute deviation of vout over the record from its mean over the
# settling window that ends at the first msel edge
proc mux::glitch {time vout msel0 msel1} {
    variable settle
    set edge [mux::first_edge $time $msel0 $msel1]
    if {$edge - $settle < [lindex $time 0]} {
        error "msel switches before vout has a settled value"
    }
    set settled [measure::time_mean $time $vout [expr {$edge - $settle}] $edge]
    return [measure::max_deviation $vout $settled]
}

# The part of a record that selects vout (01) from 00, as time, vout, msel0
# and msel1 up to where msel0 falls or msel1 rises
proc mux::vout_part {time vout msel0 msel1} {
    set level [mux::level $msel0 $msel1]
    set edge [mux::first_edge $time $msel0 $msel1]
    set end [lindex $time end]
    foreach bit [list $msel0 $msel1] direction {fall rise} {
        if {![catch {measure::crossing $time $bit $level $direction $edge} change]} {
            set end [expr {min($end, $change)}]
        }
    }

    set part [list {} {} {} {}]
    foreach t $time v $vout a $msel0 b $msel1 {
        if {$t > $end} {
            break
        }
        foreach index {0 1 2 3} value [list $t $v $a $b] {
            lset part $index end+1 $value
        }
    }
    if {[measure::maximum [lindex $part 3]] >= $level} {
        error "the record does not select vout first"
    }
    return $part
}

measure::main {
    set records {}
    foreach record $mux::records {
        set data [measure::read [file join [measure::run_dir] mux_$record.txt]]
        dict set records $record [list [measure::scale $data] [measure::column $data v(vout)] \
            [measure::column $data v(msel0)] [measure::column $data v(msel1)]]
    }

    set glitches {}
    foreach {case record} $mux::cases {
        set signals [dict get $records $record]
        if {[string match vout_* $case]} {
            set signals [mux::vout_part {*}$signals]
        }
        lappend glitches [mux::glitch {*}$signals]
    }
    foreach {case record} $mux::cases glitch $glitches {
        measure::emit glitch_${case}_mv [expr {1000.0 * $glitch}]
    }
    measure::emit vout_glitch_mv [expr {1000.0 * [measure::maximum $glitches]}]
}
