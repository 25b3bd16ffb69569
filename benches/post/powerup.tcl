# powerup: final error, overshoot and settling of vout after the input ramp

source [file join [file dirname [info script]] .. lib measure.tcl]

# Worst error from 1.000 V over the last 5 us, the peak above the final
# value, and the time after which vout stays within band of 1.000 V ({} if
# it never does)
proc powerup_figures {time vout {band 0.030}} {
    set end [lindex $time end]
    set final [measure::window $time $vout [expr {$end - 5e-6}] $end]
    set error [measure::max_deviation $final 1.0]
    set overshoot [expr {[measure::maximum $vout] - [lindex $vout end]}]

    set settle {}
    foreach t $time v $vout {
        if {abs($v - 1.0) > $band} {
            set settle {}
        } elseif {$settle eq ""} {
            set settle $t
        }
    }
    return [list $error $overshoot $settle]
}

measure::main {
    set data [measure::read [file join [measure::run_dir] powerup.txt]]
    set time [measure::scale $data]
    if {[lindex $time end] < 30e-6} {
        error "the record ends before 30 us"
    }
    lassign [powerup_figures $time [measure::column $data vout]] error overshoot settle
    measure::emit vout_err_mv [expr {1000.0 * $error}]
    measure::emit overshoot_mv [expr {1000.0 * $overshoot}]
    if {$settle eq ""} {
        puts "t_settle_us not printed: vout never settles within 30 mV of 1.000 V"
    } else {
        measure::emit t_settle_us [expr {1e6 * $settle}]
    }
}
