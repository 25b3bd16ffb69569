# psrr: rejection from the vin pin to vout at 1 kHz and 1 MHz

source [file join [file dirname [info script]] .. lib measure.tcl]

# Rejection in dB at one frequency, interpolated on a log axis
proc rejection_db {frequencies input_re input_im output_re output_im frequency} {
    set ratios {}
    set logs {}
    foreach f $frequencies ir $input_re ii $input_im or $output_re oi $output_im {
        set input [expr {hypot($ir, $ii)}]
        set output [expr {hypot($or, $oi)}]
        if {$input == 0.0 || $output == 0.0} {
            error "no ripple at [format %g $f] Hz"
        }
        lappend logs [expr {log10($f)}]
        lappend ratios [expr {20.0 * log10($input / $output)}]
    }
    return [measure::at $logs $ratios [expr {log10($frequency)}]]
}

measure::main {
    set data [measure::read [file join [measure::run_dir] psrr.txt]]
    set columns [list [measure::scale $data]]
    foreach name {ripple_in ripple_in.im ripple_out ripple_out.im} {
        lappend columns [measure::column $data $name]
    }
    measure::emit psrr_1k_db [rejection_db {*}$columns 1e3]
    measure::emit psrr_1m_db [rejection_db {*}$columns 1e6]
}
