# dropout: input minus output where the output has fallen 10 mV below its value at 1.32 V in

source [file join [file dirname [info script]] .. lib measure.tcl]

# vin and vout in sweep order, vin falling. Returns vin - vout at the
# first point where vout has dropped by `fall` from its first value.
proc dropout {vin vout {fall 0.010}} {
    if {[lindex $vin 0] < [lindex $vin end]} {
        error "the input must be swept downwards"
    }
    set limit [expr {[lindex $vout 0] - $fall}]
    set previous_in {}
    foreach input $vin output $vout {
        if {$output <= $limit} {
            if {$previous_in eq ""} {
                error "the output is already low at the first point"
            }
            set share [expr {($previous_out - $limit) / ($previous_out - $output)}]
            set crossing_in [expr {$previous_in + ($input - $previous_in) * $share}]
            return [expr {$crossing_in - $limit}]
        }
        set previous_in $input
        set previous_out $output
    }
    error "the output never fell by [expr {$fall * 1000}] mV"
}

measure::main {
    set data [measure::read [file join [measure::run_dir] dropout.txt]]
    measure::emit dropout_mv [expr {1000.0 * [dropout [measure::column $data vin] [measure::column $data vout]]}]
}
