# pd: current and vout with en low, start-up after en rises, discharge after it falls

source [file join [file dirname [info script]] .. lib measure.tcl]

namespace eval pd {}

# Every figure of the record as a dict; a figure that the record cannot give
# is left out and its reason is put under notes
proc pd::figures {time supply vout en load_on} {
    set high [measure::maximum $en]
    if {$high < 0.5} {
        error "en never rises"
    }
    set rise [measure::crossing $time $en [expr {$high / 2}] rise]
    set fall [measure::crossing $time $en [expr {$high / 2}] fall $rise]
    set load_in [measure::crossing $time $load_on 0.5 rise]
    set load_out [measure::crossing $time $load_on 0.5 fall $load_in]
    if {!($load_in < $rise && $rise < $load_out && $load_out < $fall)} {
        error "the load must be switched on before en rises and off before en falls"
    }
    set figures [dict create notes {}]

    # en low, over the 2 us before the load switch closes, which the bench places after the ramp
    # has settled. The window holds ten periods of the 5 MHz clock, whose edges put spikes of a
    # few uA on vin that cancel only over whole periods.
    dict set figures i_off [measure::time_mean $time $supply [expr {$load_in - 2e-6}] $load_in]
    dict set figures ramp_peak [measure::maximum [measure::window $time $vout [lindex $time 0] $rise]]

    # start, judged against the level over the last microsecond with the load on
    set final [measure::time_mean $time $vout [expr {$load_out - 1e-6}] $load_out]
    set start_time [measure::window $time $time $rise $load_out]
    set start_vout [measure::window $time $vout $rise $load_out]
    set start_supply [measure::window $time $supply $rise $load_out]
    dict set figures peak [measure::maximum $start_supply]
    if {abs($final - 1.0) > 0.030} {
        dict lappend figures notes "t_start_us and overshoot_mv not printed:\
            vout ends at [format %.4f $final] V, not within 30 mV of 1.000 V"
    } else {
        dict set figures overshoot [expr {[measure::maximum $start_vout] - $final}]
        if {[catch {measure::settle $start_time $start_vout $final 0.030} settled]} {
            dict lappend figures notes "t_start_us not printed: vout never stays within 30 mV of its final value"
        } else {
            dict set figures start [expr {$settled - $rise}]
        }
    }

    # discharge with no external load. The bench stops the run at the first point below 0.1 V, and
    # a record that ends before that point gives no time.
    if {[catch {measure::crossing $time $vout 0.1 fall $fall} below]} {
        set span [expr {1e6 * ([lindex $time end] - $fall)}]
        dict lappend figures notes "t_off_us not printed: vout never falls below 0.1 V\
            in the [format %.3g $span] us of the record after en falls"
    } else {
        dict set figures discharge [expr {$below - $fall}]
    }
    return $figures
}

measure::main {
    set data [measure::read [file join [measure::run_dir] pd.txt]]
    set figures [pd::figures [measure::scale $data] [measure::column $data supply] \
        [measure::column $data vout] [measure::column $data en] [measure::column $data load_on]]

    measure::emit i_off_ua [expr {1e6 * [dict get $figures i_off]}]
    measure::emit vout_ramp_mv [expr {1000.0 * [dict get $figures ramp_peak]}]
    if {[dict exists $figures start]} {
        measure::emit t_start_us [expr {1e6 * [dict get $figures start]}]
    }
    if {[dict exists $figures overshoot]} {
        measure::emit overshoot_mv [expr {1000.0 * [dict get $figures overshoot]}]
    }
    measure::emit i_peak_ma [expr {1000.0 * [dict get $figures peak]}]
    if {[dict exists $figures discharge]} {
        measure::emit t_off_us [expr {1e6 * [dict get $figures discharge]}]
    }
    foreach note [dict get $figures notes] {
        puts $note
    }
}
