# loop: phase margin, gain margin and unity-gain frequency from the two injections

source [file join [file dirname [info script]] .. lib measure.tcl]

proc complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0.0} {
        error "division by zero in the loop gain"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc complex_add {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

# Middlebrook's loop gain from a voltage injection (forward and return
# voltages) and a unit current injection at the return node (current
# through the series probe towards the return side). Returns a list of
# {real imag} values.
proc loop_gain {voltage_forward voltage_return current_probe} {
    set gains {}
    foreach forward $voltage_forward return $voltage_return probe $current_probe {
        # voltage loop gain
        set tv [complex_divide [list [expr {-[lindex $return 0]}] [expr {-[lindex $return 1]}]] $forward]

        # current loop gain: the unit injection splits into the forward side and the return side
        set into_forward [list [expr {-[lindex $probe 0]}] [expr {-[lindex $probe 1]}]]
        set into_return [list [expr {1.0 - [lindex $into_forward 0]}] [expr {-[lindex $into_forward 1]}]]
        set ti [complex_divide $into_return $into_forward]

        set numerator [complex_add [complex_multiply $tv $ti] {-1.0 0.0}]
        set denominator [complex_add [complex_add $tv $ti] {2.0 0.0}]
        lappend gains [complex_divide $numerator $denominator]
    }
    return $gains
}

# Magnitude in dB and unwrapped phase in degrees. The first phase is put
# in (-270, 90], so a loop that is positive feedback at low frequency
# starts near -180 degrees and shows no margin.
proc bode {gains} {
    set magnitudes {}
    set phases {}
    set offset 0.0
    set previous {}
    foreach gain $gains {
        lassign $gain re im
        lappend magnitudes [expr {20.0 * log10(hypot($re, $im))}]
        set phase [expr {atan2($im, $re) * 180.0 / acos(-1) + $offset}]
        if {$previous eq ""} {
            if {$phase > 90.0} {
                set phase [expr {$phase - 360.0}]
                set offset -360.0
            }
        } else {
            while {$phase - $previous > 180.0} {
                set phase [expr {$phase - 360.0}]
                set offset [expr {$offset - 360.0}]
            }
            while {$phase - $previous < -180.0} {
                set phase [expr {$phase + 360.0}]
                set offset [expr {$offset + 360.0}]
            }
        }
        lappend phases $phase
        set previous $phase
    }
    return [list $magnitudes $phases]
}

# Interpolate at the points where a curve crosses a level, on a log
# frequency axis. Returns {frequency other_value} pairs.
proc crossings {frequencies curve other level} {
    set found {}
    for {set i 1} {$i < [llength $frequencies]} {incr i} {
        set a [lindex $curve [expr {$i - 1}]]
        set b [lindex $curve $i]
        if {($a - $level) * ($b - $level) < 0.0 || ($b == $level && $a != $level)} {
            set share [expr {($level - $a) / ($b - $a)}]
            set fa [expr {log10([lindex $frequencies [expr {$i - 1}]])}]
            set fb [expr {log10([lindex $frequencies $i])}]
            set oa [lindex $other [expr {$i - 1}]]
            set ob [lindex $other $i]
            lappend found [list [expr {10 ** ($fa + ($fb - $fa) * $share)}] [expr {$oa + ($ob - $oa) * $share}]]
        }
    }
    return $found
}

# Worst phase margin over every unity-gain crossing, with its frequency
proc phase_margin {frequencies magnitudes phases} {
    set unity [crossings $frequencies $magnitudes $phases 0.0]
    if {[llength $unity] == 0} {
        error "the loop gain never crosses 0 dB"
    }
    set worst {}
    foreach point $unity {
        lassign $point frequency phase
        set margin [expr {180.0 + $phase}]
        if {$worst eq "" || $margin < [lindex $worst 0]} {
            set worst [list $margin $frequency]
        }
    }
    return $worst
}

# Worst gain margin over every -180 degree crossing, or {} when there is none
proc gain_margin {frequencies magnitudes phases} {
    set worst {}
    foreach point [crossings $frequencies $phases $magnitudes -180.0] {
        set margin [expr {-[lindex $point 1]}]
        if {$worst eq "" || $margin < $worst} {
            set worst $margin
        }
    }
    return $worst
}

proc complex_column {data name} {
    set values {}
    foreach re [measure::column $data $name] im [measure::column $data $name.im] {
        lappend values [list $re $im]
    }
    return $values
}

# Frequencies, loop gain in dB and phase in degrees from the two injections' wrdata files
proc loop_response {voltage_path current_path} {
    set voltage [measure::read $voltage_path]
    set current [measure::read $current_path]
    set frequencies [measure::scale $voltage]
    if {$frequencies ne [measure::scale $current]} {
        error "the two injections were run at different frequencies"
    }
    set gains [loop_gain [complex_column $voltage forward] [complex_column $voltage return] \
        [complex_column $current probe]]
    return [list $frequencies {*}[bode $gains]]
}

measure::main {
    lassign [loop_response [file join [measure::run_dir] voltage.txt] \
        [file join [measure::run_dir] current.txt]] frequencies magnitudes phases

    lassign [phase_margin $frequencies $magnitudes $phases] margin unity
    measure::emit pm_deg $margin
    measure::emit ugf_mhz [expr {$unity / 1e6}]
    measure::emit dc_gain_db [lindex $magnitudes 0]

    set gain_margin [gain_margin $frequencies $magnitudes $phases]
    if {$gain_margin eq ""} {
        puts "gain margin not printed: the phase stays above -180 degrees up to [lindex $frequencies end] Hz"
    } else {
        measure::emit gm_db $gain_margin
    }
}
