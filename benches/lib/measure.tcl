# Shared measurement procedures for the bench post scripts

namespace eval measure {}

# Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.
# A complex vector takes two columns under one name; they come back as NAME
# and NAME.im. Anything that is not a clean table of numbers is an error.
proc measure::read {path} {
    if {![file readable $path]} {
        error "missing data file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [::read $channel]] "\n"]
    close $channel
    if {[llength $lines] < 2} {
        error "no data rows in $path"
    }

    set names {}
    foreach name [lindex $lines 0] {
        if {$name in $names} {
            lappend names $name.im
        } else {
            lappend names $name
        }
    }

    set columns [lrepeat [llength $names] {}]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != [llength $names]} {
            error "$path line $row has [llength $line] fields, expected [llength $names]"
        }
        set index 0
        foreach field $line {
            if {![string is double -strict $field] || [string match -nocase *nan* $field]
                    || [string match -nocase *inf* $field]} {
                error "$path line $row: '$field' is not a number"
            }
            lset columns $index end+1 $field
            incr index
        }
    }
    return [dict create names $names columns $columns path $path]
}

proc measure::column {data name} {
    set index [lsearch -exact [dict get $data names] $name]
    if {$index < 0} {
        error "no column $name in [dict get $data path]"
    }
    return [lindex [dict get $data columns] $index]
}

# The sweep variable, time or frequency: the first column
proc measure::scale {data} {
    return [lindex [dict get $data columns] 0]
}

# Print one figure for signoff; refuse anything that is not a finite number
proc measure::emit {name value {format %.4g}} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        error "figure $name has no valid value ($value)"
    }
    puts "$name = [format $format $value]"
}

# Largest absolute deviation of a list from a target
proc measure::max_deviation {values target} {
    if {[llength $values] == 0} {
        error "no values to judge"
    }
    set worst 0.0
    foreach value $values {
        set deviation [expr {abs($value - $target)}]
        if {$deviation > $worst} {
            set worst $deviation
        }
    }
    return $worst
}

# Values of y where x lies in [from, to]
proc measure::window {xs ys from to} {
    set picked {}
    foreach x $xs y $ys {
        if {$x >= $from && $x <= $to} {
            lappend picked $y
        }
    }
    if {[llength $picked] == 0} {
        error "no samples between $from and $to"
    }
    return $picked
}

# Linear interpolation of y at x0; x must rise
proc measure::at {xs ys x0} {
    set count [llength $xs]
    if {$count < 2 || $x0 < [lindex $xs 0] || $x0 > [lindex $xs end]} {
        error "$x0 lies outside the data"
    }
    for {set i 1} {$i < $count} {incr i} {
        set x1 [lindex $xs $i]
        if {$x1 >= $x0} {
            set xa [lindex $xs [expr {$i - 1}]]
            set ya [lindex $ys [expr {$i - 1}]]
            set yb [lindex $ys $i]
            if {$x1 == $xa} {
                return $yb
            }
            return [expr {$ya + ($yb - $ya) * ($x0 - $xa) / ($x1 - $xa)}]
        }
    }
    error "$x0 lies outside the data"
}

# First x where y crosses level in the given direction (rise or fall),
# searched from x = after on. Interpolated between samples.
proc measure::crossing {xs ys level direction {after -1e99}} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall"
    }
    set previous_x {}
    set previous_y {}
    foreach x $xs y $ys {
        if {$x < $after} {
            continue
        }
        if {$previous_x ne ""} {
            set up [expr {$previous_y < $level && $y >= $level}]
            set down [expr {$previous_y > $level && $y <= $level}]
            if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
                return [expr {$previous_x + ($x - $previous_x) * ($level - $previous_y) / ($y - $previous_y)}]
            }
        }
        set previous_x $x
        set previous_y $y
    }
    error "no $direction crossing of $level"
}

# Time average of y over [from, to], by trapezoids between the samples
proc measure::time_mean {xs ys from to} {
    if {$to <= $from} {
        error "empty window from $from to $to"
    }
    set points [list [list $from [measure::at $xs $ys $from]]]
    foreach x $xs y $ys {
        if {$x > $from && $x < $to} {
            lappend points [list $x $y]
        }
    }
    lappend points [list $to [measure::at $xs $ys $to]]
    set area 0.0
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a xa ya
        lassign $b xb yb
        set area [expr {$area + 0.5 * ($ya + $yb) * ($xb - $xa)}]
    }
    return [expr {$area / ($to - $from)}]
}

proc measure::minimum {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    return [tcl::mathfunc::min {*}$values]
}

proc measure::maximum {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    return [tcl::mathfunc::max {*}$values]
}

# Run a post script body so that any error ends the process with a non-zero
# status, which voids the run rather than leaving a figure out. A script that
# is sourced by a test only defines its procedures.
proc measure::main {body} {
    if {[file normalize [info script]] ne [file normalize $::argv0]} {
        return
    }
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "measurement failed: $message"
        exit 1
    }
}

# The run folder that signoff gives the deck
proc measure::run_dir {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    return $::env(SIGNOFF_DIR)
}

# First x, from after on, at which y is back within band of target and stays
# there to the end of the record, interpolated at the edge of the band. With
# y never outside the band it is the first sample from after on. A record
# that ends outside the band has no such x.
proc measure::settle {xs ys target band {after -1e99}} {
    set first -1
    set last_out -1
    set index 0
    foreach x $xs y $ys {
        if {$x >= $after} {
            if {$first < 0} {
                set first $index
            }
            if {abs($y - $target) > $band} {
                set last_out $index
            }
        }
        incr index
    }
    if {$first < 0} {
        error "no samples after $after"
    }
    if {$last_out < 0} {
        return [lindex $xs $first]
    }
    if {$last_out == [llength $ys] - 1} {
        error "the record ends more than $band away from $target"
    }
    set xa [lindex $xs $last_out]
    set xb [lindex $xs [expr {$last_out + 1}]]
    set ya [lindex $ys $last_out]
    set yb [lindex $ys [expr {$last_out + 1}]]
    set edge [expr {$ya > $target ? $target + $band : $target - $band}]
    return [expr {$xa + ($xb - $xa) * ($edge - $ya) / ($yb - $ya)}]
}
