# load: output error and load regulation over the DC load sweep

source [file join [file dirname [info script]] .. lib measure.tcl]

measure::main {
    set data [measure::read [file join [measure::run_dir] load.txt]]
    set load [measure::scale $data]
    set vout [measure::column $data vout]

    measure::emit vout_err_mv [expr {1000.0 * [measure::max_deviation $vout 1.0]}]

    set light [measure::at $load $vout 1e-4]
    set heavy [measure::at $load $vout 2e-3]
    measure::emit load_reg_mv_per_ma [expr {($light - $heavy) * 1000.0 / 1.9}]
}
