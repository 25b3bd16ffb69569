# Tests of the cmp bench's post script

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches post cmp.tcl]
set cases [file join $root tests cases]
set scratch [makeDirectory cmp_scratch]

# Synthetic bench record
# The timing and the difference steps follow benches/cmp.sp. Each comparator is
# a hysteretic model that goes high when the difference passes its up trip and
# low when it falls below its down trip, after a set delay. Trips sit halfway
# between steps, so the finder must return them exactly.
proc steps {} {
    set values {}
    for {set v -11} {$v <= 12} {incr v} {lappend values $v}
    for {set v 11} {$v >= -12} {incr v -1} {lappend values $v}
    return [concat $values {5 -5 5 -5}]
}

proc pwl_add {name t v} {
    upvar $name pwl
    lappend pwl(t) $t
    lappend pwl(v) $v
}

proc make_record {path args} {
    array set option {
        up_lo 2.5 down_lo -1.5 up_hi -0.5 down_hi -3.5
        delay_lo 3 delay_hi 7 kick_lo 0.4 kick_hi 0.7 enable_lo 9 enable_hi 6 ibias_kick 0.05
        off_lo 2e-9 off_hi 5e-9 on_lo 4.9e-6 on_hi 4.7e-6 swing 1.2 invert_lo 0 invert_hi 0
    }
    array set option $args
    set swing $option(swing)
    set stop 12200.0

    # difference, in mV, with 1 ns steps 10 ns after falling edges
    set s(t) {0.0}
    set s(v) {-12.0}
    set previous -12.0
    set j 0
    foreach value [steps] {
        set t [expr {1610.0 + 200 * $j}]
        pwl_add s $t $previous
        pwl_add s [expr {$t + 1}] $value
        set previous $value
        incr j
    }
    pwl_add s $stop $previous

    # clock and enable
    set clk(t) {0.0}
    set clk(v) {0.0}
    set edges {}
    for {set rise 100.0} {$rise + 100 < $stop} {set rise [expr {$rise + 200}]} {
        lappend edges $rise
        set fall [expr {$rise + 100}]
        foreach t [list [expr {$rise - 0.5}] [expr {$rise + 0.5}] [expr {$fall - 0.5}] [expr {$fall + 0.5}]] \
                v [list 0 $swing $swing 0] {
            pwl_add clk $t $v
        }
    }
    pwl_add clk $stop 0
    set en(t) [list 0.0 509.5 510.5 $stop]
    set en(v) [list 0 0 $swing $swing]

    # outputs and kicks at every clock with en high
    foreach side {lo hi} {
        set invert $option(invert_$side)
        set state 0
        set out_$side\(t) {0.0}
        set out_$side\(v) [list [expr {$swing * ($state ^ $invert)}]]
        set bump_$side\(t) [list 0.0 515.0 520.0 560.0]
        set bump_$side\(v) [list 0.0 0.0 [expr {-1e-3 * $option(enable_$side)}] 0.0]
        foreach edge $edges {
            if {$edge < 600} {
                continue
            }
            set diff [measure::at $s(t) $s(v) $edge]
            if {$diff > $option(up_$side)} {
                set new 1
            } elseif {$diff < $option(down_$side)} {
                set new 0
            } else {
                set new $state
            }
            if {$new != $state} {
                set t [expr {$edge + $option(delay_$side)}]
                pwl_add out_$side [expr {$t - 0.1}] [expr {$swing * ($state ^ $invert)}]
                pwl_add out_$side [expr {$t + 0.1}] [expr {$swing * ($new ^ $invert)}]
                set state $new
            }
            pwl_add bump_$side [expr {$edge + 1}] 0
            pwl_add bump_$side [expr {$edge + 2}] [expr {-1e-3 * $option(kick_$side)}]
            pwl_add bump_$side [expr {$edge + 4}] 0
        }
        set final [lindex [set out_$side\(v)] end]
        pwl_add out_$side $stop $final
        pwl_add bump_$side $stop 0
    }

    set times [lsort -real -unique [concat $s(t) $clk(t) $en(t) $out_lo(t) $out_hi(t) $bump_lo(t) $bump_hi(t)]]
    set channel [open $path w]
    puts $channel "time v(clk) v(en) v(s) v(out_lo) v(out_hi) v(fb_lo) v(fb_hi) v(ibias) i(vmeter_lo) i(vmeter_hi)"
    foreach t $times {
        set diff [expr {1e-3 * [measure::at $s(t) $s(v) $t]}]
        set on [expr {$t >= 510}]
        set kick_lo [measure::at $bump_lo(t) $bump_lo(v) $t]
        set kick_hi [measure::at $bump_hi(t) $bump_hi(v) $t]
        set row [list [expr {$t * 1e-9}] [measure::at $clk(t) $clk(v) $t] [measure::at $en(t) $en(v) $t] $diff \
                     [measure::at $out_lo(t) $out_lo(v) $t] [measure::at $out_hi(t) $out_hi(v) $t] \
                     [expr {0.76 + $diff + $kick_lo}] [expr {0.84 - $diff + $kick_hi}] \
                     [expr {0.32 - ($kick_lo != 0) * 1e-3 * $option(ibias_kick)}] \
                     [expr {$on ? $option(on_lo) : $option(off_lo)}] [expr {$on ? $option(on_hi) : $option(off_hi)}]]
        set line {}
        foreach value $row {
            lappend line [format %.9e $value]
        }
        puts $channel [join $line " "]
    }
    close $channel
    return $path
}

proc near {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance}
}

proc figures_of {args} {
    set path [make_record [file join $::scratch record.txt] {*}$args]
    return [cmp::analyse $path]
}

# trip finder on lists
test trips-known "trips halfway between steps, up and down" -body {
    set diffs {-2e-3 -1e-3 0 1e-3 2e-3 1e-3 0 -1e-3 -2e-3}
    set decisions {0 0 0 1 1 1 1 0 0}
    set trips [cmp::trips $diffs $decisions 1e-3]
    list [llength $trips] [near [lindex $trips 0 0] 0.5e-3 1e-9] [lindex $trips 0 1] \
        [near [lindex $trips 1 0] -0.5e-3 1e-9] [lindex $trips 1 1]
} -result {2 1 up 1 down}

test trips-inverted "an output that falls as the difference rises is an error" -body {
    cmp::trips {-1e-3 0 1e-3 0 -1e-3} {1 1 0 0 1} 1e-3
} -returnCodes error -match glob -result "*went to 0 while the difference went up*"

test trips-unseen "no trip is reported where the output never moved" -body {
    cmp::trips {-1e-3 0 1e-3 0 -1e-3} {0 0 0 0 0} 1e-3
} -returnCodes error -match glob -result "no trip seen*"

test trips-jumps "jumps larger than a step are no trips" -body {
    cmp::trips {-12e-3 5e-3 -5e-3 5e-3} {0 1 0 1} 1e-3
} -returnCodes error -match glob -result "no trip seen*"

# whole record with a known answer
test record-known "trips, offsets, kick, delay and currents of a known record" -body {
    set figures [figures_of]
    list [near [dict get $figures trip_err_mv] 3.5] \
        [near [dict get $figures offset_lo_mv] 0.5] \
        [near [dict get $figures offset_hi_mv] -2.0] \
        [near [dict get $figures hyst_lo_mv] 4.0] \
        [near [dict get $figures hyst_hi_mv] 3.0] \
        [near [dict get $figures kick_mv] 0.7 1e-6] \
        [near [dict get $figures enable_kick_mv] 9.0 1e-6] \
        [near [dict get $figures ibias_kick_mv] 0.05 1e-6] \
        [near [dict get $figures t_decide_ns] 7.0 1e-3] \
        [near [dict get $figures i_off_na] 5.0 1e-6] \
        [near [dict get $figures i_on_ua] 4.9 1e-6]
} -result {1 1 1 1 1 1 1 1 1 1 1}

test record-swapped "the worst is found on either comparator" -body {
    set figures [figures_of up_lo 0.5 down_lo -3.5 up_hi 2.5 down_hi -1.5 delay_lo 7 delay_hi 3 \
                     kick_lo 0.7 kick_hi 0.4 enable_lo 6 enable_hi 9 off_lo 5e-9 off_hi 2e-9 \
                     on_lo 4.7e-6 on_hi 4.9e-6]
    list [near [dict get $figures trip_err_mv] 3.5] \
        [near [dict get $figures offset_lo_mv] -1.5] \
        [near [dict get $figures offset_hi_mv] 0.5] \
        [near [dict get $figures kick_mv] 0.7 1e-6] \
        [near [dict get $figures enable_kick_mv] 9.0 1e-6] \
        [near [dict get $figures t_decide_ns] 7.0 1e-3] \
        [near [dict get $figures i_off_na] 5.0 1e-6] \
        [near [dict get $figures i_on_ua] 4.9 1e-6]
} -result {1 1 1 1 1 1 1 1}

test record-offset-beyond-overdrive "no decision time from a comparator whose trip lies past 5 mV" -body {
    set figures [figures_of up_lo 6.5 up_hi 1.5 delay_lo 9 delay_hi 4]
    list [near [dict get $figures trip_err_mv] 6.5] [near [dict get $figures t_decide_ns] 4.0 1e-3]
} -result {1 1}

test record-no-delay "no decision time at all when neither comparator toggles" -body {
    set figures [figures_of up_lo 6.5 up_hi 7.5]
    dict exists $figures t_decide_ns
} -result 0

test record-inverted "an inverted comparator fails the record" -body {
    figures_of invert_hi 1
} -returnCodes error -match glob -result "*output went to*"

test record-stuck "a comparator that never trips fails the record" -body {
    figures_of up_hi 20.5
} -returnCodes error -match glob -result "no trip seen*"

test record-unsettled "an output between the rails at a sampling edge fails" -body {
    figures_of swing 1.2 delay_lo 200
} -returnCodes error -match glob -result "*not settled*"

# missing and garbled input
test input-missing "a missing record fails" -body {
    cmp::analyse [file join $scratch no_such_file.txt]
} -returnCodes error -match glob -result "missing data file*"

test input-garbled "a record with a word among the numbers fails" -body {
    cmp::analyse [file join $cases cmp_garbled.txt]
} -returnCodes error -match glob -result "*is not a number"

test input-column "a record without an output column fails" -body {
    cmp::analyse [file join $cases cmp_no_out_hi.txt]
} -returnCodes error -match glob -result "no column v(out_hi)*"

test input-short "a record cut off before the down sweep fails" -body {
    set full [make_record [file join $scratch full.txt]]
    set channel [open $full r]
    set lines [lrange [split [read $channel] "\n"] 0 200]
    close $channel
    set path [file join $scratch short.txt]
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
    cmp::analyse $path
} -returnCodes error -match glob -result "no trip seen with the difference going down"

test post-exit "the post script exits non-zero on a garbled record" -body {
    set folder [makeDirectory cmp_run]
    file copy -force [file join $cases cmp_garbled.txt] [file join $folder cmp.txt]
    set env(SIGNOFF_DIR) $folder
    set code [catch {exec [info nameofexecutable] [file join $root benches post cmp.tcl]} message]
    unset env(SIGNOFF_DIR)
    list $code [string match "*measurement failed*" $message]
} -result {1 1}

test post-figures "the post script prints every figure of a good record" -body {
    set folder [makeDirectory cmp_good]
    make_record [file join $folder cmp.txt]
    set env(SIGNOFF_DIR) $folder
    set output [exec [info nameofexecutable] [file join $root benches post cmp.tcl]]
    unset env(SIGNOFF_DIR)
    set names {}
    foreach line [split $output "\n"] {
        lappend names [lindex $line 0]
    }
    lsort $names
} -result {enable_kick_mv hyst_hi_mv hyst_lo_mv i_off_na i_on_ua ibias_kick_mv kick_mv offset_hi_mv offset_lo_mv t_decide_ns trip_err_mv}

cleanupTests
