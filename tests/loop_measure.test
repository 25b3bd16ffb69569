# Tests of the loop bench's margin measurement

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]
source [file join $here .. benches post loop.tcl]

# Probe records of a loop whose gain is known: an amplifier -A(s) with
# input impedance zi at the forward side and output impedance zo at the
# return side, so T = A zi / (zi + zo).
proc two_pole {a0 p1 p2 frequency} {
    set s [list 0.0 [expr {$frequency}]]
    set first [complex_add {1.0 0.0} [list 0.0 [expr {$frequency / $p1}]]]
    set second [complex_add {1.0 0.0} [list 0.0 [expr {$frequency / $p2}]]]
    return [complex_divide [list $a0 0.0] [complex_multiply $first $second]]
}

proc probe_records {frequencies a0 p1 p2 zi zo} {
    set forward {}
    set return {}
    set probe {}
    foreach f $frequencies {
        set a [two_pole $a0 $p1 $p2 $f]
        set ratio [expr {double($zo) / $zi}]

        # voltage injection: vf (1 + A + zo/zi) = 1, vr = vf - 1
        set vf [complex_divide {1.0 0.0} [complex_add $a [list [expr {1.0 + $ratio}] 0.0]]]
        lappend forward $vf
        lappend return [complex_add $vf {-1.0 0.0}]

        # current injection into the return node: v (1/zi + (1 + A)/zo) = 1
        set admittance [complex_add [list [expr {1.0 / $zi}] 0.0] \
            [complex_divide [complex_add $a {1.0 0.0}] [list $zo 0.0]]]
        set v [complex_divide {1.0 0.0} $admittance]
        lappend probe [list [expr {-[lindex $v 0] / $zi}] [expr {-[lindex $v 1] / $zi}]]
    }
    return [list $forward $return $probe]
}

# Exact margin of k A(s) by bisection on the magnitude
proc exact_margin {a0 p1 p2} {
    set low 1.0
    set high 1e10
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        set gain [two_pole $a0 $p1 $p2 $middle]
        if {hypot([lindex $gain 0], [lindex $gain 1]) > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [list [expr {180.0 - (atan($low / $p1) + atan($low / $p2)) * 180.0 / acos(-1)}] $low]
}

proc sweep {} {
    set frequencies {}
    for {set i 0} {$i <= 400} {incr i} {
        lappend frequencies [expr {10 ** (1.0 + $i * 0.02)}]
    }
    return $frequencies
}

proc measured_margin {a0 p1 p2 zi zo} {
    set frequencies [sweep]
    lassign [probe_records $frequencies $a0 $p1 $p2 $zi $zo] forward return probe
    lassign [bode [loop_gain $forward $return $probe]] magnitudes phases
    return [phase_margin $frequencies $magnitudes $phases]
}

test margin-known {a two-pole loop gives its exact margin and crossover} -body {
    # k = 100k / (100k + 10k), so the loop gain is 909 A(s) / 1000
    lassign [measured_margin 1000.0 1e3 1e6 1e5 1e4] margin unity
    lassign [exact_margin 909.0909 1e3 1e6] exact exact_unity
    list [expr {abs($margin - $exact) < 0.2}] [expr {abs($unity / $exact_unity - 1.0) < 0.01}] [format %.0f $exact]
} -result {1 1 54}

test margin-factor-two {a second pole twice as low gives a clearly lower margin} -body {
    set high [lindex [measured_margin 1000.0 1e3 1e6 1e5 1e4] 0]
    set low [lindex [measured_margin 1000.0 1e3 5e5 1e5 1e4] 0]
    expr {$high - $low > 10.0}
} -result 1

test margin-positive-feedback {a loop with its sign swapped shows no margin} -body {
    lassign [measured_margin -1000.0 1e3 1e6 1e5 1e4] margin
    expr {$margin < 5.0}
} -result 1

test margin-worst-crossing {the worst of several crossings is taken in either order} -body {
    set frequencies {1 10 100 1000 10000}
    set magnitudes {10 -5 5 -5 -10}
    set first [phase_margin $frequencies $magnitudes {-90 -100 -150 -160 -170}]
    set last [phase_margin $frequencies $magnitudes {-170 -160 -100 -95 -90}]
    lmap value [concat $first $last] {format %.2f $value}
} -result {25.00 316.23 16.67 4.64}

test margin-no-crossing {a loop gain that never reaches 0 dB fails} -body {
    phase_margin {1 10 100} {-3 -6 -9} {0 -10 -20}
} -returnCodes error -result {the loop gain never crosses 0 dB}

test gain-margin-known {gain margin at the -180 degree crossing} -body {
    format %.3f [gain_margin {1 10 100} {10 -12 -20} {-90 -200 -250}]
} -result 8.000

test loop-missing {a missing record fails the post script} -body {
    set env(SIGNOFF_DIR) [file join $here cases no_such_run]
    exec tclsh [file join $here .. benches post loop.tcl]
} -returnCodes error -match glob -result {*missing data file*}

# The exact loop gain of that circuit is 1000 zi / ((zi + 10k)(1 + s/w1)(1 + s/w2))
# with zi = 100k || 1 pF, whose margin is 51.45 degrees at 0.733 MHz.
test loop-known-circuit {the probe wiring and signs on a simulated two-pole loop} -constraints ngspice -body {
    set run [makeDirectory loop_known_run]
    file copy -force [file join $here cases loop_known.sp] $run
    exec sh -c "cd '$run' && ngspice -b loop_known.sp" >@ stdout 2>@ stderr
    set env(SIGNOFF_DIR) $run
    set printed [exec tclsh [file join $here .. benches post loop.tcl]]
    regexp {pm_deg = ([-0-9.e+]+)} $printed -> margin
    regexp {ugf_mhz = ([-0-9.e+]+)} $printed -> unity
    list [expr {abs($margin - 51.45) < 0.1}] [expr {abs($unity - 0.733) < 0.005}]
} -cleanup {
    removeDirectory loop_known_run
} -result {1 1}

cleanupTests
