# step: undershoot and overshoot of vout for the load step

source [file join [file dirname [info script]] .. lib measure.tcl]

# Deviation below (undershoot) and above (overshoot) the level held just
# before each edge. Edges at 5 us (up) and 15 us (down), 1 us long.
proc step_figures {time vout} {
    set before_rise [measure::at $time $vout 4.9e-6]
    set before_fall [measure::at $time $vout 14.9e-6]
    set rising [measure::window $time $vout 5e-6 15e-6]
    set falling [measure::window $time $vout 15e-6 25e-6]
    set undershoot [expr {$before_rise - [measure::minimum $rising]}]
    set overshoot [expr {[measure::maximum $falling] - $before_fall}]
    return [list $undershoot $overshoot]
}

measure::main {
    set data [measure::read [file join [measure::run_dir] step.txt]]
    set time [measure::scale $data]
    if {[lindex $time end] < 25e-6} {
        error "the record ends before 25 us"
    }
    lassign [step_figures $time [measure::column $data vout]] undershoot overshoot
    measure::emit undershoot_mv [expr {1000.0 * $undershoot}]
    measure::emit overshoot_mv [expr {1000.0 * $overshoot}]
}
