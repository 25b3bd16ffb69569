# mux: worst excursion of vout from its settled value over every selection case

source [file join [file dirname [file normalize [info script]]] .. lib measure.tcl]

namespace eval mux {
    # one record for each case the deck runs
    variable cases {vout_low vout_high fb_low fb_high gate_low gate_high stepped_low stepped_high}
    # the settled value is the mean over this long before the first msel edge
    variable settle 1e-6
}

# Time of the first msel edge: either bit crossing half of the highest level seen
proc mux::first_edge {time msel0 msel1} {
    set top [expr {max([measure::maximum $msel0], [measure::maximum $msel1])}]
    if {$top < 0.5} {
        error "msel never rises above 0.5 V"
    }
    set edges {}
    foreach bit [list $msel0 $msel1] {
        if {![catch {measure::crossing $time $bit [expr {$top / 2.0}] rise} edge]} {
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

measure::main {
    set glitches {}
    foreach case $mux::cases {
        set data [measure::read [file join [measure::run_dir] mux_$case.txt]]
        set time [measure::scale $data]
        lappend glitches [mux::glitch $time [measure::column $data v(vout)] \
            [measure::column $data v(msel0)] [measure::column $data v(msel1)]]
    }
    foreach case $mux::cases glitch $glitches {
        measure::emit glitch_${case}_mv [expr {1000.0 * $glitch}]
    }
    measure::emit vout_glitch_mv [expr {1000.0 * [measure::maximum $glitches]}]
}
