# Tests of the measurements of the load, dropout, step, powerup, psrr and iq benches

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set post [file join $here .. benches post]
foreach bench {dropout step powerup psrr iq selftest} {
    source [file join $post $bench.tcl]
}

# Run one post script on a record written here
proc run_post {bench file lines} {
    set run [makeDirectory run_$bench]
    set channel [open [file join $run $file] w]
    puts $channel [join $lines \n]
    close $channel
    set ::env(SIGNOFF_DIR) $run
    try {
        return [exec tclsh [file join $::post $bench.tcl]]
    } finally {
        removeDirectory run_$bench
    }
}

# dropout

test dropout-known {vout falls 10 mV at vin = 1.05 V, where vout is 0.99 V} -body {
    set vin {1.32 1.20 1.10 1.00}
    set vout {1.000 1.000 0.995 0.985}
    format %.4f [dropout $vin $vout]
} -result 0.0600

test dropout-upward {a sweep that rises fails} -body {
    dropout {1.0 1.1 1.2} {0.98 0.99 1.0}
} -returnCodes error -result {the input must be swept downwards}

test dropout-never {an output that never falls fails} -body {
    dropout {1.32 1.2 1.1} {1.0 1.0 0.995}
} -returnCodes error -match glob -result {the output never fell*}

# step

# 0 to 25 us in 0.1 us, vout at 1.0 V from 4.9 us on, the dip at 6 us and the peak at 16 us
proc step_record {low_dip high_peak {start 1.0} {dip_at 60}} {
    set time {}
    set vout {}
    for {set i 0} {$i <= 250} {incr i} {
        set t [expr {$i * 1e-7}]
        set v [expr {$i < 49 ? $start : 1.0}]
        if {$i == $dip_at} { set v [expr {1.0 - $low_dip}] }
        if {$i == 160} { set v [expr {1.0 + $high_peak}] }
        lappend time $t
        lappend vout $v
    }
    return [list $time $vout]
}

test step-known {undershoot after the rising edge, overshoot after the falling one} -body {
    lmap value [step_figures {*}[step_record 0.040 0.025]] {format %.3f $value}
} -result {0.040 0.025}

test step-swapped {the two figures are not swapped} -body {
    lmap value [step_figures {*}[step_record 0.025 0.040]] {format %.3f $value}
} -result {0.025 0.040}

test step-level {the undershoot is taken from the level just before the rising edge} -body {
    lmap value [step_figures {*}[step_record 0.040 0.025 1.010]] {format %.3f $value}
} -result {0.040 0.025}

test step-early {a dip before the rising edge is not counted} -body {
    lmap value [step_figures {*}[step_record 0.040 0.025 1.0 30]] {format %.3f $value}
} -result {0.000 0.025}

test step-short {a record that stops early fails} -body {
    run_post step step.txt [list " time vout" " 0 1.0" " 1e-5 1.0" " 2e-5 1.0"]
} -returnCodes error -match glob -result {*ends before 25 us*}

# powerup

test powerup-known {error, overshoot and settling time of a known record} -body {
    set time {0 10e-6 20e-6 30e-6 40e-6 50e-6 55e-6 60e-6}
    set vout {0 1.08 1.04 1.02 0.99 1.003 1.004 1.002}
    lmap value [powerup_figures $time $vout] {format %.4g $value}
} -result {0.004 0.078 3e-05}

test powerup-never {a record that never settles still gives its error, and no settling time} -body {
    set time {}
    set vout {}
    for {set i 0} {$i <= 60} {incr i} {
        lappend time [expr {$i * 1e-6}]
        lappend vout [expr {$i < 55 ? 0.5 : 0.9}]
    }
    lassign [powerup_figures $time $vout] error overshoot settle
    list [format %.4g $error] [format %.4g $overshoot] $settle
} -result {0.1 0 {}}

test powerup-never-printed {the post script prints the error of a part that never settles} -body {
    set lines [list " time vin vout"]
    for {set i 0} {$i <= 60} {incr i} {
        lappend lines " [expr {$i * 1e-6}] 1.2 1.18"
    }
    run_post powerup powerup.txt $lines
} -result "vout_err_mv = 180\novershoot_mv = 0\nt_settle_us not printed: vout never settles within 30 mV of 1.000 V"

test powerup-short {a record that stops early fails} -body {
    set lines [list " time vin vout"]
    for {set i 0} {$i <= 25} {incr i} {
        lappend lines " [expr {$i * 1e-6}] 1.2 1.0"
    }
    run_post powerup powerup.txt $lines
} -returnCodes error -match glob -result {*ends before 30 us*}

# psrr

test psrr-known {40 dB at 1 kHz when vout carries a hundredth of the ripple} -body {
    set frequencies {100 1000 10000}
    format %.2f [rejection_db $frequencies {1 1 1} {0 0 0} {0.001 0.006 0.1} {0.01 0.008 0} 1e3]
} -result 40.00

test psrr-order {input and output are not swapped} -body {
    set value [rejection_db {100 1000} {0.5 0.5} {0 0} {0.005 0.005} {0 0} 1e3]
    expr {$value > 0}
} -result 1

test psrr-garbled {a record with a text line fails} -body {
    run_post psrr psrr.txt [list " frequency ripple_in ripple_in ripple_out ripple_out" " 1000 1 0 0.01" ]
} -returnCodes error -match glob -result {*fields, expected 5*}

# iq

test iq-known {supply less load over the last 10 us} -body {
    set lines [list " time supply load"]
    for {set i 0} {$i <= 16} {incr i} {
        lappend lines " [expr {$i * 1e-6}] [expr {$i < 5 ? 5e-3 : 1.12e-4}] 1e-4"
    }
    run_post iq iq.txt $lines
} -result {iq_ua = 12}

test iq-short {a record that stops early fails} -body {
    set lines [list " time supply load"]
    for {set i 0} {$i <= 12} {incr i} {
        lappend lines " [expr {$i * 1e-6}] 1.12e-4 1e-4"
    }
    run_post iq iq.txt $lines
} -returnCodes error -match glob -result {*ends before 15 us*}

test iq-missing {a missing record fails} -body {
    set env(SIGNOFF_DIR) [file join $here cases no_such_run]
    exec tclsh [file join $post iq.tcl]
} -returnCodes error -match glob -result {*missing data file*}

# load

test load-known {worst error and regulation over the sweep} -body {
    run_post load load.txt [list " i-sweep vout" " 1e-4 1.012" " 1e-3 1.0" " 2e-3 0.993"]
} -result "vout_err_mv = 12\nload_reg_mv_per_ma = 10"

test load-order {the worst error is found wherever it lies} -body {
    run_post load load.txt [list " i-sweep vout" " 1e-4 1.004" " 1e-3 1.0" " 2e-3 0.985"]
} -result "vout_err_mv = 15\nload_reg_mv_per_ma = 10"

# selftest

# A record of one run: test_en high from 1.25 us for run_clocks clocks, fb at 0.8 V with one dip and one peak placed in judging windows, en
# high unless it falls at power_fall
proc selftest_record {dip_time peak_time {pass 1.2} {run_clocks 132} {power_fall 1.0}} {
    set columns [lrepeat 7 {}]
    for {set i 0} {$i <= 3000} {incr i} {
        set t [expr {$i * 10e-9}]
        set power [expr {$t < $power_fall ? 1.2 : 0.0}]
        set enable [expr {$t > 1.25e-6 && $t < 1.25e-6 + $run_clocks * 200e-9 ? 1.2 : 0.0}]
        set finished [expr {$t > 1.25e-6 + $run_clocks * 200e-9 ? 1.2 : 0.0}]
        set feedback 0.8
        if {abs($t - $dip_time) < 1e-9} { set feedback 0.79 }
        if {abs($t - $peak_time) < 1e-9} { set feedback 0.815 }
        foreach index {0 1 2 3 4 5 6} value [list $t 1.2 $power $enable $finished $pass $feedback] {
            lset columns $index end+1 $value
        }
    }
    return $columns
}

test selftest-known {verdict, done and the fb range in the judging windows} -body {
    # first window 4.25 to 5.25 us, last 20.25 to 21.25 us
    selftest_figures {*}[selftest_record 4.5e-6 20.5e-6]
} -result {1 1 0.79 0.815}

test selftest-order {the dip and the peak are found in either window} -body {
    selftest_figures {*}[selftest_record 20.5e-6 4.5e-6 0.0]
} -result {0 1 0.79 0.815}

test selftest-outside {a dip outside the judging windows is not counted} -body {
    selftest_figures {*}[selftest_record 2.0e-6 4.5e-6]
} -result {1 1 0.8 0.815}

test selftest-ramp {a dip in the ramp-down after the last judgement is not counted} -body {
    selftest_figures {*}[selftest_record 22.0e-6 4.5e-6]
} -result {1 1 0.8 0.815}

test selftest-short {a run that ends before its last judgement with en high fails} -body {
    selftest_figures {*}[selftest_record 4.5e-6 5.0e-6 1.2 60]
} -returnCodes error -match glob -result {test_en fell *}

test selftest-dropped {a run that en ended gives its verdict and no fb range} -body {
    selftest_figures {*}[selftest_record 4.5e-6 5.0e-6 0.0 60 13.0e-6]
} -result {0 1 {} {}}

test selftest-dropped-after {en falling after the last judgement keeps the fb range} -body {
    selftest_figures {*}[selftest_record 4.5e-6 20.5e-6 1.2 132 25.0e-6]
} -result {1 1 0.79 0.815}

# start at 0.5 us, done at 2.5 us, vout at 1.0 V with one dip and one peak
proc movement_record {dip_time dip peak_time peak {end 10e-6}} {
    set columns [lrepeat 5 {}]
    for {set t 0.0} {$t <= $end + 1e-12} {set t [expr {$t + 10e-9}]} {
        set begin [expr {$t > 0.5e-6 ? 1.2 : 0.0}]
        set finished [expr {$t > 2.5e-6 ? 1.2 : 0.0}]
        set output 1.0
        if {abs($t - $dip_time) < 1e-9} { set output [expr {1.0 - $dip}] }
        if {abs($t - $peak_time) < 1e-9} { set output [expr {1.0 + $peak}] }
        foreach index {0 1 2 3 4} value [list $t 1.2 $begin $finished $output] {
            lset columns $index end+1 $value
        }
    }
    return $columns
}

test movement-known {the larger of a 30 mV dip and a 20 mV peak} -body {
    format %.4f [vout_movement {*}[movement_record 1.0e-6 0.030 7.0e-6 0.020]]
} -result 0.0300

test movement-order {the larger of a 20 mV dip and a 30 mV peak} -body {
    format %.4f [vout_movement {*}[movement_record 1.0e-6 0.020 7.0e-6 0.030]]
} -result 0.0300

test movement-window {a swing before start or more than 5 us after done is not counted} -body {
    format %.4f [vout_movement {*}[movement_record 0.3e-6 0.200 7.8e-6 0.200]]
} -result 0.0000

test movement-short {a record that ends within 5 us of done gives nothing} -body {
    vout_movement {*}[movement_record 1.0e-6 0.030 7.0e-6 0.020 7.0e-6]
} -result {}

test selftest-post-garbled {a record with a missing column fails} -body {
    run_post selftest selftest.txt [list " time supply power begin enable finished result feedback" \
        " 0 1.2 1.2 0 0 0 0 0.8" " 1e-6 1.2 1.2 1.2 1.2 0 0 0.8"]
} -returnCodes error -match glob -result {*no column output*}

cleanupTests
