# Writes the tload bench's test records in tests/cases (tload_known, tload_no15, tload_no_bias
# and tload_garbled), run from that folder: tclsh tload_cases.tcl

# codes as the sequencer steps them, changing at each event (us)
set events {10 18 26 34 42 50 58 66 74 82}
set codes {0 1 2 4 8 15 8 4 2 1 0}
set settled {0 7e-9 1 0.12e-3 2 0.24e-3 4 0.48e-3 8 0.96e-3 15 1.80e-3}
set end 90.0

# settled load after each event; code 8 settles higher on the way down and the last code 0 lower
set levels {}
set index 0
foreach code $codes {
    set level [dict get $settled $code]
    if {$index > 5 && $code == 8} {
        set level 0.97e-3
    }
    if {$index == 10} {
        set level 5e-9
    }
    lappend levels $level
    incr index
}

# the load ramps over 1 us after a 0.2 us delay, except on these events
set ramps {0 1.0 4 1.5 5 0.5 9 1.0}
proc ramp_of {index} {
    global ramps
    return [expr {[dict exists $ramps $index] ? [dict get $ramps $index] : 1.0}]
}

# A trapezoid from base up to peak between start and stop, flat from top_from to top_to;
# outside it the value stays as given
proc trapezoid {t start top_from top_to stop base peak value} {
    if {$t <= $start || $t >= $stop} {
        return $value
    }
    if {$t < $top_from} {
        return [expr {$base + ($t - $start) / ($top_from - $start) * ($peak - $base)}]
    }
    if {$t <= $top_to} {
        return $peak
    }
    return [expr {$peak - ($t - $top_to) / ($stop - $top_to) * ($peak - $base)}]
}

# time grid: every 0.25 us, each event and the corners of every feature below
set points {}
for {set i 0} {$i * 0.25 <= $end + 1e-9} {incr i} {
    lappend points [format %.6f [expr {$i * 0.25}]]
}
set index 0
foreach event $events {
    lappend points [format %.6f [expr {$event + 0.001}]] [format %.6f [expr {$event + 0.2}]] \
        [format %.6f [expr {$event + 0.2 + [ramp_of $index]}]]
    incr index
}
foreach point {43.7 50.0 50.5 50.8 43.75 43.85 44.0 50.05 50.15 50.2 42.3 42.6 42.9 50.6 50.7
        26.95 27.0 27.05 74.95 75.0 75.05} {
    lappend points [format %.6f $point]
}
set times [lsort -real -unique $points]

set columns [dict create]
foreach t $times {
    # load ramps
    set load [lindex $levels 0]
    set code [lindex $codes 0]
    set index 0
    foreach event $events {
        if {$t > $event} {
            set old [lindex $levels $index]
            set new [lindex $levels [expr {$index + 1}]]
            set begin [expr {$event + 0.2}]
            set ramp [ramp_of $index]
            if {$t < $begin} {
                set load $old
            } elseif {$t < $begin + $ramp} {
                set load [expr {$old + ($new - $old) * ($t - $begin) / $ramp}]
            } else {
                set load $new
            }
            set code [lindex $codes [expr {$index + 1}]]
        }
        incr index
    }

    # overshoot after 8 to 15, and a bump as 15 to 8 begins
    set load [trapezoid $t 43.7 43.75 43.85 44.0 1.80e-3 1.85e-3 $load]
    set load [trapezoid $t 50.0 50.05 50.15 50.2 1.80e-3 1.90e-3 $load]

    # bias rises 5 mV after 8 to 15 and dips 8 mV after 15 to 8
    set bias 0.3239
    if {$t > 42.3 && $t < 42.9} {
        set bias [expr {$bias + 5e-3 * (1 - abs($t - 42.6) / 0.3)}]
    }
    if {$t >= 50.6 && $t <= 50.7} {
        set bias [expr {$bias - 8e-3}]
    }
    if {$t > 50.5 && $t < 50.6} {
        set bias [expr {$bias - 8e-3 * ($t - 50.5) / 0.1}]
    }
    if {$t > 50.7 && $t < 50.8} {
        set bias [expr {$bias - 8e-3 * (50.8 - $t) / 0.1}]
    }

    # tail 1 % high after 2 to 4 and 1.5 % low after 2 to 1
    set tail 4e-6
    if {$t > 26.95 && $t < 27.05} {
        set tail [expr {$tail + 0.04e-6 * (1 - abs($t - 27.0) / 0.05)}]
    }
    if {$t > 74.95 && $t < 75.05} {
        set tail [expr {$tail - 0.06e-6 * (1 - abs($t - 75.0) / 0.05)}]
    }

    dict lappend columns time [expr {$t * 1e-6}]
    foreach bit {0 1 2 3} {
        dict lappend columns tl$bit [expr {($code >> $bit) & 1 ? 1.2 : 0.0}]
    }
    dict lappend columns iload $load
    dict lappend columns itail $tail
    dict lappend columns bias $bias
}

# wrdata's layout: a name row, then one row of numbers per sample
proc write_record {path columns names} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel " [join [lmap name $names {format %-17s $name}] { }]"
    set count [llength [dict get $columns time]]
    for {set i 0} {$i < $count} {incr i} {
        set row {}
        foreach name $names {
            set value [lindex [dict get $columns $name] $i]
            lappend row [format [expr {$value >= 0 ? "%.10e" : "%.9e"}] $value]
        }
        puts $channel " [join $row { }] "
    }
    close $channel
}

set names {time tl0 tl1 tl2 tl3 iload itail bias}
write_record tload_known/tload.txt $columns $names
set no15 $columns
dict set no15 tl3 [lrepeat [llength [dict get $columns time]] 0.0]
write_record tload_no15/tload.txt $no15 $names
write_record tload_no_bias/tload.txt $columns [lrange $names 0 end-1]

# a NaN in the load on line 201
set channel [open tload_known/tload.txt r]
set lines [split [read $channel] \n]
close $channel
set row [lindex $lines 200]
lset lines 200 " [join [lreplace $row 5 5 nan] { }] "
file mkdir tload_garbled
set channel [open tload_garbled/tload.txt w]
puts -nonewline $channel [join $lines \n]
close $channel
