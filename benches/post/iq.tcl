# iq: mean supply current less the load, over the last 10 us

source [file join [file dirname [info script]] .. lib measure.tcl]

measure::main {
    set data [measure::read [file join [measure::run_dir] iq.txt]]
    set time [measure::scale $data]
    if {[lindex $time end] < 15e-6} {
        error "the record ends before 15 us"
    }
    set supply [measure::time_mean $time [measure::column $data supply] 5e-6 15e-6]
    set load [measure::time_mean $time [measure::column $data load] 5e-6 15e-6]
    measure::emit iq_ua [expr {1e6 * ($supply - $load)}]
}
