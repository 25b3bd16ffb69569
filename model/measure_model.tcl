# Measurements and fits of the model bench

source [file join [file dirname [file normalize [info script]]] .. benches lib measure.tcl]
source [file join [file dirname [file normalize [info script]]] .. benches post loop.tcl]
source [file join [file dirname [file normalize [info script]]] .. benches post dropout.tcl]
source [file join [file dirname [file normalize [info script]]] .. benches post psrr.tcl]

namespace eval model {}

# Run one ngspice deck in its own folder. A non-zero exit, an error in the log or a
# missing result file fails the run.
proc model::run {deck results} {
    set folder [file dirname [file normalize $deck]]
    set log [file rootname [file tail $deck]].log
    foreach result $results {
        file delete [file join $folder $result]
    }
    set here [pwd]
    cd $folder
    try {
        if {[catch {exec ngspice -b [file tail $deck] >& $log} message]} {
            error "ngspice failed on [file tail $deck] ($message); see [file join $folder $log]"
        }
    } finally {
        cd $here
    }
    model::check_log [file join $folder $log]
    foreach result $results {
        if {![file exists [file join $folder $result]]} {
            error "ngspice wrote no $result for [file tail $deck]; see [file join $folder $log]"
        }
    }
}

proc model::check_log {log} {
    if {![file readable $log]} {
        error "missing ngspice log $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set patterns {
        {^\s*(Error|ERROR|Fatal|FATAL)\M}
        {^\s*error:}
        {simulation\(s\) aborted}
        {interrupted due to error}
        {[Tt]imestep too small}
        {no such command}
        {Unable to open}
        {is not a valid .* line}
        {^Undefined parameter}
        {^Too (few|many) parameters}
        {[Ss]ingular matrix}
        {[Ss]ource stepping failed}
        {[Ii]teration limit reached}
    }
    foreach line [split $text \n] {
        foreach pattern $patterns {
            if {[regexp -- $pattern $line]} {
                error "ngspice reported '[string trim $line]' in $log"
            }
        }
    }
}

# Value of a column at the sweep point that lies at x, within 0.1 %
proc model::nearest {data name x} {
    set scale [measure::scale $data]
    set best 0
    for {set i 1} {$i < [llength $scale]} {incr i} {
        if {abs([lindex $scale $i] - $x) < abs([lindex $scale $best] - $x)} {
            set best $i
        }
    }
    if {abs([lindex $scale $best] - $x) > 1e-3 * abs($x)} {
        error "no point of [dict get $data path] lies at $x"
    }
    return [lindex [measure::column $data $name] $best]
}

# A false operating point (pass device off, load pulling vout below ground) still gives
# numbers, so a load sweep must regulate within 0.1 V of 1.0 V before it is used
proc model::check_regulates {vout who} {
    if {[measure::max_deviation $vout 1.0] > 0.1} {
        error "$who does not regulate in the load sweep (vout from [measure::minimum $vout] to [measure::maximum $vout] V)"
    }
}

# Complex value {re im} of column NAME at one frequency, interpolated on a log axis
proc model::ac_point {data name frequency} {
    set logs {}
    foreach f [measure::scale $data] {
        if {$f <= 0.0} {
            error "frequency $f is not positive in [dict get $data path]"
        }
        lappend logs [expr {log10($f)}]
    }
    set at [expr {log10($frequency)}]
    return [list [measure::at $logs [measure::column $data $name] $at] \
        [measure::at $logs [measure::column $data $name.im] $at]]
}

# Capacitance of an admittance's imaginary part at its frequency
proc model::capacitance {value frequency} {
    return [expr {[lindex $value 1] / (2.0 * acos(-1) * $frequency)}]
}

# Least-squares line through the points: {slope intercept}
proc model::line_fit {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "a line needs two or more points with a value each"
    }
    set sx 0.0
    set sy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $count}]
    set my [expr {$sy / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx == 0.0} {
        error "the points share one x"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$my - $slope * $mx}]]
}

# Transconductance and input offset from the EA output current against its input.
# The offset is the input, less the reference, at which the current is zero.
proc model::ea_gain {inputs currents reference} {
    lassign [model::line_fit $inputs $currents] slope intercept
    if {$slope <= 0.0} {
        error "the EA output current does not rise with its input"
    }
    set zero [expr {-$intercept / $slope}]
    if {$zero < [measure::minimum $inputs] || $zero > [measure::maximum $inputs]} {
        error "the EA output current does not cross zero in the sweep"
    }
    return [list $slope [expr {$zero - $reference}]]
}

# Zero crossings of a nested DC sweep, one for each value of the outer variable, found
# from the low end of the inner sweep. Returns {outer inner} pairs.
proc model::zero_crossings {inner values outer} {
    set found {}
    set start 0
    set count [llength $inner]
    for {set i 1} {$i <= $count} {incr i} {
        if {$i < $count && [lindex $outer $i] == [lindex $outer $start]} {
            continue
        }
        set xs [lrange $inner $start [expr {$i - 1}]]
        set ys [lrange $values $start [expr {$i - 1}]]
        if {[llength $xs] < 2} {
            error "a block of the nested sweep has fewer than two points"
        }
        if {[lindex $xs 0] > [lindex $xs end]} {
            set xs [lreverse $xs]
            set ys [lreverse $ys]
        }
        set direction [expr {[lindex $ys 0] < [lindex $ys end] ? "rise" : "fall"}]
        lappend found [list [lindex $outer $start] [measure::crossing $xs $ys 0.0 $direction]]
        set start $i
    }
    return $found
}

# Output compliance: the share of a mirror's current that it still delivers against its
# headroom, fitted as tanh((headroom - edge) / knee) over shares between 20 and 98 %.
# Returns {edge knee}.
proc model::compliance {headrooms shares} {
    set xs {}
    set ys {}
    foreach headroom $headrooms share $shares {
        if {$share >= 0.2 && $share <= 0.98} {
            lappend xs $headroom
            lappend ys [expr {0.5 * log((1.0 + $share) / (1.0 - $share))}]
        }
    }
    if {[llength $xs] < 3} {
        error "too few compliance points between 20 and 98 % of the current"
    }
    lassign [model::line_fit $xs $ys] slope intercept
    if {$slope <= 0.0} {
        error "the delivered share does not rise with headroom"
    }
    return [list [expr {-$intercept / $slope}] [expr {1.0 / $slope}]]
}

# Conductance that a compliance term adds at a headroom: the derivative of
# half tanh((headroom - edge) / knee)
proc model::compliance_slope {half edge knee headroom} {
    return [expr {$half / ($knee * cosh(($headroom - $edge) / $knee) ** 2)}]
}

# Two equal poles from the phase of a transfer function: the frequency where it has
# lagged by 30 degrees, over tan(15 degrees)
proc model::pole_pair {frequencies values} {
    set phases [lindex [bode $values] 1]
    set lag [expr {[lindex $phases 0] - 30.0}]
    set logs [lmap f $frequencies {expr {log10($f)}}]
    set crossing [measure::crossing $logs $phases $lag fall]
    return [expr {10 ** $crossing / tan(15.0 * acos(-1) / 180.0)}]
}

# Pass device current; the equation of the Verilog-A model
proc model::pass_current {parameters vsg vsd ut} {
    lassign $parameters log_spec threshold slope theta lambda vdsat0 k_vdsat
    set x [expr {($vsg - $threshold) / (2.0 * $slope * $ut)}]
    set f [expr {$x > 40.0 ? $x : log(1.0 + exp($x))}]
    set overdrive [expr {2.0 * $slope * $ut * $f}]
    set vdsat [expr {$vdsat0 + $k_vdsat * $overdrive}]
    set beyond [expr {abs($vsd) - $vdsat * tanh(abs($vsd) / $vdsat)}]
    return [expr {exp($log_spec) * $f * $f * (1.0 + $lambda * $beyond) / (1.0 + $theta * $overdrive)
        * tanh($vsd / $vdsat)}]
}

# gm and gds of the pass device equation, by central differences of 1 mV
proc model::pass_slopes {parameters vsg vsd ut} {
    set step 1e-3
    set gm [expr {([model::pass_current $parameters [expr {$vsg + $step}] $vsd $ut]
        - [model::pass_current $parameters [expr {$vsg - $step}] $vsd $ut]) / (2.0 * $step)}]
    set gds [expr {([model::pass_current $parameters $vsg [expr {$vsd + $step}] $ut]
        - [model::pass_current $parameters $vsg [expr {$vsd - $step}] $ut]) / (2.0 * $step)}]
    return [list $gm $gds]
}

# Downhill simplex, limited by count. Returns {best cost}.
proc model::simplex {cost start steps iterations} {
    set size [llength $start]
    set points [list $start]
    for {set i 0} {$i < $size} {incr i} {
        set point $start
        lset point $i [expr {[lindex $start $i] + [lindex $steps $i]}]
        lappend points $point
    }
    set values [lmap point $points {{*}$cost $point}]

    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        set order [lsort -real -indices $values]
        set points [lmap i $order {lindex $points $i}]
        set values [lmap i $order {lindex $values $i}]
        set worst [lindex $points end]

        # centroid of all but the worst
        set centre [lrepeat $size 0.0]
        foreach point [lrange $points 0 end-1] {
            set centre [lmap c $centre p $point {expr {$c + $p / $size}}]
        }

        set reflected [lmap c $centre w $worst {expr {2.0 * $c - $w}}]
        set reflected_value [{*}$cost $reflected]
        if {$reflected_value < [lindex $values 0]} {
            set expanded [lmap c $centre w $worst {expr {3.0 * $c - 2.0 * $w}}]
            set expanded_value [{*}$cost $expanded]
            if {$expanded_value < $reflected_value} {
                lset points end $expanded
                lset values end $expanded_value
            } else {
                lset points end $reflected
                lset values end $reflected_value
            }
        } elseif {$reflected_value < [lindex $values end-1]} {
            lset points end $reflected
            lset values end $reflected_value
        } else {
            set contracted [lmap c $centre w $worst {expr {0.5 * ($c + $w)}}]
            set contracted_value [{*}$cost $contracted]
            if {$contracted_value < [lindex $values end]} {
                lset points end $contracted
                lset values end $contracted_value
            } else {
                set best [lindex $points 0]
                for {set i 1} {$i <= $size} {incr i} {
                    set point [lmap b $best p [lindex $points $i] {expr {0.5 * ($b + $p)}}]
                    lset points $i $point
                    lset values $i [{*}$cost $point]
                }
            }
        }
    }
    set best [lsearch -exact $values [measure::minimum $values]]
    return [list [lindex $points $best] [lindex $values $best]]
}

# Cost of a pass device fit: mean squared log error of the current over the samples
# {vsg vsd current}, plus that of gm and gds over the load points {vsg vsd gm gds}
proc model::pass_cost {samples loads ut parameters} {
    lassign $parameters log_spec threshold slope theta lambda vdsat0 k_vdsat
    if {$slope < 0.5 || $theta < 0.0 || $lambda < 0.0 || $vdsat0 < 0.002 || $k_vdsat < 0.0} {
        return 1e9
    }
    set sum 0.0
    foreach sample $samples {
        lassign $sample vsg vsd current
        set fitted [model::pass_current $parameters $vsg $vsd $ut]
        if {$fitted <= 0.0} {
            return 1e9
        }
        set sum [expr {$sum + log($fitted / $current) ** 2}]
    }
    set cost [expr {$sum / [llength $samples]}]

    set sum 0.0
    foreach load $loads {
        lassign $load vsg vsd gm gds
        lassign [model::pass_slopes $parameters $vsg $vsd $ut] gm_fitted gds_fitted
        if {$gm_fitted <= 0.0 || $gds_fitted <= 0.0} {
            return 1e9
        }
        set sum [expr {$sum + log($gm_fitted / $gm) ** 2 + log($gds_fitted / $gds) ** 2}]
    }
    if {[llength $loads] > 0} {
        set cost [expr {$cost + $sum / [llength $loads]}]
    }
    return $cost
}

# Fit the pass device equation. Returns {parameters rms_log_error}.
proc model::fit_pass {samples loads ut {iterations 600}} {
    if {[llength $samples] < 8} {
        error "too few pass device samples to fit"
    }
    foreach sample $samples {
        if {[llength $sample] != 3 || [lindex $sample 2] <= 0.0} {
            error "pass device sample '$sample' is not {vsg vsd positive_current}"
        }
    }
    foreach load $loads {
        if {[llength $load] != 4 || [lindex $load 2] <= 0.0 || [lindex $load 3] <= 0.0} {
            error "load point '$load' is not {vsg vsd positive_gm positive_gds}"
        }
    }
    set cost [list model::pass_cost $samples $loads $ut]

    # a wide start, then a restart around the first result to escape a collapsed simplex
    lassign [model::simplex $cost {-9.0 0.4 1.3 0.3 1.0 0.03 0.2} {1.0 0.05 0.2 0.2 0.5 0.02 0.1} $iterations] \
        parameters
    lassign [model::simplex $cost $parameters {0.3 0.02 0.1 0.1 0.2 0.01 0.05} $iterations] \
        parameters value
    return [list $parameters [expr {sqrt($value)}]]
}

# Largest |a - b| over [from, to], with each sweep interpolated onto the other's points
proc model::max_error {xs_a ys_a xs_b ys_b from to} {
    foreach xs [list $xs_a $xs_b] {
        if {[llength $xs] < 2} {
            error "a sweep needs two or more points"
        }
        foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] {
            if {$x1 <= $x0} {
                error "a sweep must rise"
            }
        }
        if {[lindex $xs 0] > $from || [lindex $xs end] < $to} {
            error "a sweep does not cover $from to $to"
        }
    }
    set worst {}
    foreach {xs ys other_xs other_ys} [list $xs_a $ys_a $xs_b $ys_b $xs_b $ys_b $xs_a $ys_a] {
        foreach x $xs y $ys {
            if {$x < $from || $x > $to} {
                continue
            }
            set error [expr {abs($y - [measure::at $other_xs $other_ys $x])}]
            if {$worst eq "" || $error > $worst} {
                set worst $error
            }
        }
    }
    return $worst
}

# Worst (least) margin of {load margin} pairs. Returns {margin load}.
proc model::worst_margin {pairs} {
    if {[llength $pairs] == 0} {
        error "no margins to judge"
    }
    set worst {}
    foreach pair $pairs {
        lassign $pair load margin
        if {![string is double -strict $margin] || [string match -nocase *nan* $margin]
                || [string match -nocase *inf* $margin]} {
            error "margin '$margin' at $load is not a number"
        }
        if {$worst eq "" || $margin < [lindex $worst 0]} {
            set worst [list $margin $load]
        }
    }
    return $worst
}

# Phase margin from the two Middlebrook injections written as in the loop bench
proc model::loop_margin {voltage_path current_path} {
    lassign [loop_response $voltage_path $current_path] frequencies magnitudes phases
    return [lindex [phase_margin $frequencies $magnitudes $phases] 0]
}
