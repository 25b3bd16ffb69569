# Tests of the model bench's measurements and fits

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model measure_model.tcl]
set cases [file join $root tests cases]
set scratch [makeDirectory model_scratch]
testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

proc read_case {name} {
    return [measure::read [file join $::cases $name]]
}

proc close_to {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# sweep error

test error-known {the worst gap between sweeps on different grids, found at either sweep's points} -body {
    set coarse [read_case model_sweep_coarse.txt]
    set fine [read_case model_sweep_fine.txt]
    format %.6f [model::max_error [measure::scale $coarse] [measure::column $coarse vout] \
        [measure::scale $fine] [measure::column $fine vout] 1e-4 2e-3]
} -result 0.005000

test error-orders {either sweep may come first} -body {
    set coarse [read_case model_sweep_coarse.txt]
    set fine [read_case model_sweep_fine.txt]
    format %.6f [model::max_error [measure::scale $fine] [measure::column $fine vout] \
        [measure::scale $coarse] [measure::column $coarse vout] 1e-4 2e-3]
} -result 0.005000

test error-window {only gaps inside the window count} -body {
    set coarse [read_case model_sweep_coarse.txt]
    set fine [read_case model_sweep_fine.txt]
    format %.6f [model::max_error [measure::scale $coarse] [measure::column $coarse vout] \
        [measure::scale $fine] [measure::column $fine vout] 1.3e-3 2e-3]
} -result 0.001250

test error-garbled {a garbled sweep fails} -body {
    read_case model_sweep_garbled.txt
} -returnCodes error -match glob -result {*line 3 has 4 fields, expected 2}

test error-short {a sweep that stops short of the window fails} -body {
    model::max_error {1e-4 1e-3} {1.0 1.0} {1e-4 2e-3} {1.0 1.0} 1e-4 2e-3
} -returnCodes error -result {a sweep does not cover 1e-4 to 2e-3}

test error-order {a sweep that does not rise fails} -body {
    model::max_error {2e-3 1e-4} {1.0 1.0} {1e-4 2e-3} {1.0 1.0} 1e-4 2e-3
} -returnCodes error -result {a sweep must rise}

# regulation and load points

test regulates-false {a sweep with a false operating point fails} -body {
    model::check_regulates {1.0 1.001 -51.8} "the model"
} -returnCodes error -match glob -result {the model does not regulate*}

test regulates-good {a regulating sweep passes} -body {
    model::check_regulates {1.002 0.998 1.0} "the model"
} -result {}

test nearest-known {the value at a sweep point} -body {
    model::nearest [read_case model_sweep_fine.txt] vout 7e-4
} -result 1.00400000e+00

test nearest-missing {a point between samples fails} -body {
    model::nearest [read_case model_sweep_fine.txt] vout 5e-4
} -returnCodes error -match glob -result {no point of * lies at 5e-4}

# worst of the load points

test worst-orders {the least margin and its load, in either order} -body {
    list [model::worst_margin {{1e-4 61.1} {2e-3 78.8}}] [model::worst_margin {{2e-3 78.8} {1e-4 61.1}}] \
        [model::worst_margin {{1e-4 80.0} {2e-3 -12.0}}]
} -result {{61.1 1e-4} {61.1 1e-4} {-12.0 2e-3}}

test worst-empty {no margins fail} -body {
    model::worst_margin {}
} -returnCodes error -result {no margins to judge}

test worst-garbled {a margin that is not a number fails} -body {
    model::worst_margin {{1e-4 61.1} {2e-3 nan}}
} -returnCodes error -match glob -result {margin 'nan' *}

# small-signal readings

test capacitance-known {conductance and capacitance of an admittance record} -body {
    set value [model::ac_point [read_case model_admittance.txt] ivg 1e4]
    list [format %.3g [lindex $value 0]] [format %.4g [model::capacitance $value 1e4]]
} -result {1e-07 6e-12}

test capacitance-missing {a column that is not in the record fails} -body {
    model::ac_point [read_case model_admittance.txt] ivout 1e4
} -returnCodes error -match glob -result {no column ivout *}

test line-known {slope and intercept of a line} -body {
    lassign [model::line_fit {0.0 1.0 2.0 3.0} {1.0 3.0 5.0 7.0}] slope intercept
    list [format %.6f $slope] [format %.6f $intercept]
} -result {2.000000 1.000000}

test line-flat {points that share one x fail} -body {
    model::line_fit {1.0 1.0} {1.0 2.0}
} -returnCodes error -result {the points share one x}

test ea-known {transconductance and offset, with the offset's sign} -body {
    set inputs {}
    set currents {}
    for {set i -4} {$i <= 4} {incr i} {
        set input [expr {0.8 + $i * 1e-3}]
        lappend inputs $input
        lappend currents [expr {110e-6 * ($input - 0.8 - 0.7e-3)}]
    }
    lassign [model::ea_gain $inputs $currents 0.8] gm offset
    list [format %.4g $gm] [format %.4g $offset]
} -result {0.00011 0.0007}

test ea-inverted {an output that falls with its input fails} -body {
    model::ea_gain {0.799 0.8 0.801} {1e-7 0.0 -1e-7} 0.8
} -returnCodes error -result {the EA output current does not rise with its input}

test ea-no-zero {an output that never crosses zero fails} -body {
    model::ea_gain {0.799 0.8 0.801} {1e-7 2e-7 3e-7} 0.8
} -returnCodes error -result {the EA output current does not cross zero in the sweep}

# output compliance

test crossings-known {one zero crossing for each outer value, rising or falling} -body {
    set inner {}
    set values {}
    set outer {}
    foreach key {0.76 0.78} edge {0.1 0.2} sign {1 -1} {
        for {set i 0} {$i <= 10} {incr i} {
            set x [expr {$i * 0.05}]
            lappend inner $x
            lappend values [expr {$sign * ($x - $edge)}]
            lappend outer $key
        }
    }
    lmap pair [model::zero_crossings $inner $values $outer] {format "%.2f %.4f" {*}$pair}
} -result {{0.76 0.1000} {0.78 0.2000}}

test crossings-short {a block of one point fails} -body {
    model::zero_crossings {0.0 0.1 0.2} {1.0 -1.0 1.0} {0.7 0.7 0.8}
} -returnCodes error -result {a block of the nested sweep has fewer than two points}

test compliance-known {edge and knee of a tanh compliance} -body {
    set headrooms {}
    set shares {}
    for {set i 0} {$i <= 30} {incr i} {
        set headroom [expr {$i * 0.01}]
        lappend headrooms $headroom
        lappend shares [expr {tanh(($headroom - 0.02) / 0.1)}]
    }
    lmap value [model::compliance $headrooms $shares] {format %.4f $value}
} -result {0.0200 0.1000}

test compliance-few {too few shares in range fail} -body {
    model::compliance {0.0 0.5 1.0} {0.0 0.999 1.0}
} -returnCodes error -result {too few compliance points between 20 and 98 % of the current}

test compliance-slope {the conductance at the edge is half over knee, and falls a long way above it} -body {
    list [format %.4g [model::compliance_slope 4.5e-6 0.02 0.1 0.02]] \
        [format %.3g [model::compliance_slope 4.5e-6 0.02 0.1 0.52]]
} -result {4.5e-05 8.17e-09}

# mirror poles

proc pole_pair_record {pole} {
    set frequencies {}
    set values {}
    for {set i 0} {$i <= 140} {incr i} {
        set f [expr {10 ** (2.0 + $i / 20.0)}]
        set x [expr {$f / $pole}]
        # 1 / (1 + jx)^2
        set re [expr {(1.0 - $x * $x) / (1.0 + $x * $x) ** 2}]
        set im [expr {-2.0 * $x / (1.0 + $x * $x) ** 2}]
        lappend frequencies $f
        lappend values [list [expr {110e-6 * $re}] [expr {110e-6 * $im}]]
    }
    return [list $frequencies $values]
}

test poles-known {two equal poles at 20 MHz and at 10 MHz} -body {
    list [close_to [model::pole_pair {*}[pole_pair_record 20e6]] 20e6 0.005] \
        [close_to [model::pole_pair {*}[pole_pair_record 10e6]] 10e6 0.005]
} -result {1 1}

test poles-none {a record whose phase never lags by 30 degrees fails} -body {
    model::pole_pair {1e2 1e3 1e4} {{1.0 0.0} {1.0 -0.01} {1.0 -0.1}}
} -returnCodes error -match glob -result {no fall crossing*}

# pass device

set known {-9.210340371976182 0.4 1.25 0.0 0.0 0.05 0.0}

test pass-known {current at the threshold in saturation, with and without length modulation} -body {
    set ut 0.025
    set flat [model::pass_current $known 0.4 1.0 $ut]
    set modulated [model::pass_current [lreplace $known 4 4 1.0] 0.4 1.0 $ut]
    list [format %.5g $flat] [format %.5g $modulated]
} -result {4.8045e-05 9.3688e-05}

test pass-reverse {the current reverses with vsd} -body {
    set ut 0.025
    list [format %.4g [model::pass_current $known 0.6 0.02 $ut]] [format %.4g [model::pass_current $known 0.6 -0.02 $ut]]
} -result {0.0003988 -0.0003988}

test pass-slopes {gm at the threshold in saturation and gds at vsd = vdsat} -body {
    lassign [model::pass_slopes $known 0.4 1.0 0.025] gm
    lassign [model::pass_slopes $known 0.4 0.05 0.025] - gds
    list [format %.4g $gm] [format %.4g $gds]
} -result {0.001109 0.0004036}

test simplex-bowl {the simplex finds the bottom of a bowl} -body {
    proc bowl {point} {
        lassign $point x y
        return [expr {($x - 1.5) ** 2 + 4.0 * ($y + 0.5) ** 2}]
    }
    lassign [model::simplex bowl {0.0 0.0} {0.5 0.5} 200] best value
    lmap value $best {format %.3f $value}
} -result {1.500 -0.500}

proc pass_record {parameters ut} {
    set samples {}
    foreach vsd {0.02 0.05 0.1 0.2 0.3} {
        for {set vsg 0.35} {$vsg <= 1.0} {set vsg [expr {$vsg + 0.1}]} {
            lappend samples [list $vsg $vsd [model::pass_current $parameters $vsg $vsd $ut]]
        }
    }
    return $samples
}

test pass-fit {the fit gives back the current, gm and gds of a known device} -body {
    set ut 0.02585
    set truth {-8.6 0.41 1.26 0.25 1.6 0.03 0.25}
    set loads {}
    foreach vsg {0.40 0.60} {
        lappend loads [list $vsg 0.2 {*}[model::pass_slopes $truth $vsg 0.2 $ut]]
    }
    lassign [model::fit_pass [pass_record $truth $ut] $loads $ut] fitted residual
    set checks [list [expr {$residual < 0.01}]]
    foreach load $loads {
        lassign $load vsg vsd gm gds
        lassign [model::pass_slopes $fitted $vsg $vsd $ut] gm_fitted gds_fitted
        lappend checks [close_to $gm_fitted $gm 0.03] [close_to $gds_fitted $gds 0.05]
    }
    lappend checks [close_to [model::pass_current $fitted 0.9 0.03 $ut] [model::pass_current $truth 0.9 0.03 $ut] 0.03]
    set checks
} -result {1 1 1 1 1 1}

test pass-few {too few samples fail} -body {
    model::fit_pass {{0.5 0.2 1e-3}} {} 0.02585
} -returnCodes error -result {too few pass device samples to fit}

test pass-garbled {a sample with no positive current fails} -body {
    model::fit_pass [lreplace [pass_record $known 0.025] 3 3 {0.5 0.2 -1e-3}] {} 0.025
} -returnCodes error -match glob -result {pass device sample '0.5 0.2 -1e-3' *}

# loop margin from probe records

proc write_record {path names rows} {
    set channel [open $path w]
    puts $channel [join $names]
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.10e $value}]]
    }
    close $channel
}

# Probe records of a loop whose gain is known, built as in the loop bench's own test: an
# amplifier -A(s) with zi at the forward side and zo at the return side, so that
# T = A zi / (zi + zo)
proc gain {a0 p1 p2 f} {
    set first [complex_add {1.0 0.0} [list 0.0 [expr {$f / $p1}]]]
    set second [complex_add {1.0 0.0} [list 0.0 [expr {$f / $p2}]]]
    return [complex_divide [list $a0 0.0] [complex_multiply $first $second]]
}

proc two_pole_records {a0 p1 p2 prefix} {
    set zi 1e5
    set zo 1e4
    set voltage {}
    set current {}
    for {set i 0} {$i <= 400} {incr i} {
        set f [expr {10 ** (1.0 + $i * 0.02)}]
        set a [gain $a0 $p1 $p2 $f]
        set vf [complex_divide {1.0 0.0} [complex_add $a [list [expr {1.0 + $zo / $zi}] 0.0]]]
        lappend voltage [list $f {*}$vf {*}[complex_add $vf {-1.0 0.0}] 0.0 0.0]
        set admittance [complex_add [list [expr {1.0 / $zi}] 0.0] \
            [complex_divide [complex_add $a {1.0 0.0}] [list $zo 0.0]]]
        set v [complex_divide {1.0 0.0} $admittance]
        lappend current [list $f {*}$v {*}$v [expr {-[lindex $v 0] / $zi}] [expr {-[lindex $v 1] / $zi}]]
    }
    set names {frequency forward forward return return probe probe}
    write_record $prefix.voltage.txt $names $voltage
    write_record $prefix.current.txt $names $current
}

# Exact margin of A zi / (zi + zo) by bisection on the magnitude
proc exact_margin {a0 p1 p2} {
    set a0 [expr {$a0 * 1e5 / 1.1e5}]
    set low 1.0
    set high 1e10
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        set value [gain $a0 $p1 $p2 $middle]
        if {hypot([lindex $value 0], [lindex $value 1]) > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {180.0 - (atan($low / $p1) + atan($low / $p2)) * 180.0 / acos(-1)}]
}

test margin-known {the margin of a known two-pole loop} -body {
    set prefix [file join $scratch known]
    two_pole_records 1000.0 1e3 1e6 $prefix
    set margin [model::loop_margin $prefix.voltage.txt $prefix.current.txt]
    list [expr {abs($margin - [exact_margin 1000.0 1e3 1e6]) < 0.2}] [format %.0f $margin]
} -result {1 54}

test margin-lower-pole {a second pole half as high gives its own, lower margin} -body {
    set prefix [file join $scratch lower]
    two_pole_records 1000.0 1e3 0.5e6 $prefix
    set margin [model::loop_margin $prefix.voltage.txt $prefix.current.txt]
    list [expr {abs($margin - [exact_margin 1000.0 1e3 0.5e6]) < 0.2}] [format %.0f $margin]
} -result {1 40}

test margin-missing {a missing probe record fails} -body {
    model::loop_margin [file join $scratch known.voltage.txt] [file join $scratch no_such.txt]
} -returnCodes error -match glob -result {missing data file *}

# ngspice runs and their logs

test log-clean {a clean log with kit warnings passes} -body {
    model::check_log [file join $cases model_log_clean.txt]
} -result {}

test log-timestep {a log with a stalled transient fails} -body {
    model::check_log [file join $cases model_log_timestep.txt]
} -returnCodes error -match glob -result {ngspice reported '*Timestep too small*'*}

proc run_case {name results} {
    set folder [file join $::scratch run_$name]
    file mkdir $folder
    file copy -force [file join $::cases model_deck_$name.sp] $folder
    model::run [file join $folder model_deck_$name.sp] $results
    return $folder
}

test run-good {a deck that runs writes its result} -constraints ngspice -body {
    set folder [run_case good tap.txt]
    format %.4f [measure::column [measure::read [file join $folder tap.txt]] vtap]
} -result 0.7500

test run-silent {a deck that writes nothing fails} -constraints ngspice -body {
    run_case silent tap.txt
} -returnCodes error -match glob -result {ngspice wrote no tap.txt *}

test run-broken {a deck that ngspice cannot read fails} -constraints ngspice -body {
    run_case broken tap.txt
} -returnCodes error -match glob -result {ngspice failed on model_deck_broken.sp*}

cleanupTests
