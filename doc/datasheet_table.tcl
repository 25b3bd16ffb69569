# Writes the datasheet's tables from the figures of one signoff run of signoff/phelio.toml
#
#   tclsh doc/datasheet_table.tcl SPEC_FOLDER RUN_NAME
#
# SPEC_FOLDER is the run's spec folder (build/signoff/phelio/spec after `signoff run`), whose run
# folders hold what each bench printed. RUN_NAME is written into the datasheet beside the tables.

namespace eval sheet {
    variable corners {tt_1v20_27c ss_1v14_m40c ff_1v32_105c}
    variable typical tt_1v20_27c
}

# The figures that one run folder printed: post.log for a deck with a post script, command.log
# for a command bench. A figure line is "name = number".
proc sheet::printed {folder} {
    foreach name {post.log command.log} {
        set path [file join $folder $name]
        if {[file exists $path]} {
            set channel [open $path r]
            set text [read $channel]
            close $channel
            set figures {}
            foreach line [split $text \n] {
                if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} {
                    if {![string is double -strict $value]} {
                        error "$path: $figure is not a number: $value"
                    }
                    dict set figures $figure $value
                }
            }
            return $figures
        }
    }
    error "$folder holds no post.log or command.log"
}

# Every value of a figure over the run folders that match the patterns
proc sheet::values {spec bench figure patterns} {
    set folders {}
    foreach pattern $patterns {
        lappend folders {*}[glob -nocomplain -type d -directory [file join $spec $bench] $pattern]
    }
    set folders [lsort -unique $folders]
    if {[llength $folders] == 0} {
        error "no run of $bench matches $patterns"
    }
    set values {}
    foreach folder $folders {
        set figures [printed $folder]
        if {![dict exists $figures $figure]} {
            error "[file join $bench [file tail $folder]] printed no $figure"
        }
        lappend values [dict get $figures $figure]
    }
    return $values
}

proc sheet::number {value} {
    if {$value eq "-"} {
        return -
    }
    return [format %.4g $value]
}

# Least, typical and greatest value. The typical one is the worst of the typical corner's runs
# without mismatch, judged by the direction of the limit (min, max or none, which takes the first).
proc sheet::spread {spec bench figure patterns typical_patterns direction} {
    set values [values $spec $bench $figure $patterns]
    set least [tcl::mathfunc::min {*}$values]
    set greatest [tcl::mathfunc::max {*}$values]
    if {$typical_patterns eq "-"} {
        return [list $least - $greatest]
    }
    set typicals [values $spec $bench $figure $typical_patterns]
    switch $direction {
        min {set typical [tcl::mathfunc::min {*}$typicals]}
        max {set typical [tcl::mathfunc::max {*}$typicals]}
        default {set typical [lindex $typicals 0]}
    }
    return [list $least $typical $greatest]
}

proc sheet::list_table {widths header rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" "   :widths: $widths" ""]
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach cell $row {
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    return [join $lines \n]
}

# Replaces the text between a block's two marker comments
proc sheet::replace_block {text name body} {
    set begin ".. $name: written by doc/datasheet_table.tcl, do not edit by hand"
    set end ".. end of $name"
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        error "the datasheet has no $name block"
    }
    set head [string range $text 0 [expr {$first + [string length $begin] - 1}]]
    return "$head\n\n$body\n\n[string range $text $last end]"
}

proc sheet::main {spec run} {
    variable corners
    variable typical

    set every [lmap corner $corners {string cat $corner}]
    set every_at [lmap corner $corners {string cat $corner _*}]
    set loads {0.0001 0.0003 0.001 0.002}
    set loaded {}
    foreach corner $corners {
        lappend loaded {*}[lmap load $loads {string cat $corner _iload_ $load}]
    }
    set typical_loaded [lmap load $loads {string cat $typical _iload_ $load}]

    # electrical characteristics
    # parameter, conditions, bench, figure, runs, typical runs, limit, direction, unit
    set electrical [list \
        [list "output error after power-up" "1 mA, vin ramped in 10 us" powerup vout_err_mv $every $typical "30 max" max mV] \
        [list "output error" "0.1 to 2 mA" load vout_err_mv $every $typical "30 max" max mV] \
        [list "output error, mismatch" "0.1 to 2 mA, 40 seeds at each corner" load vout_err_mv [lmap c $corners {string cat $c _sample_*}] - "30 max" max mV] \
        [list "load regulation" "0.1 to 2 mA" load load_reg_mv_per_ma $every $typical "" none mV/mA] \
        [list "dropout" "2 mA" dropout dropout_mv $every $typical "120 max (stretch 80)" max mV] \
        [list "phase margin" "0.1, 0.3, 1 and 2 mA" loop pm_deg $loaded $typical_loaded "50 min" min deg] \
        [list "unity-gain frequency" "0.1, 0.3, 1 and 2 mA" loop ugf_mhz $loaded $typical_loaded "" none MHz] \
        [list "phase margin, no external load" "16 uA bleed and divider only" loop pm_deg [lmap c $corners {string cat $c _iload_0}] ${typical}_iload_0 "25 min (own row)" min deg] \
        [list "phase margin, test mux on" "vout, fb or gate on atest with 20 pF, 0.1 and 2 mA" loop pm_deg [lmap c $corners {string cat $c _iload_*_msel_*}] ${typical}_iload_*_msel_* "50 min (own row)" min deg] \
        [list "undershoot" "0.1 to 2 mA in 1 us" step undershoot_mv $every $typical "100 max" max mV] \
        [list "overshoot" "2 to 0.1 mA in 1 us" step overshoot_mv $every $typical "" max mV] \
        [list "power-up overshoot" "1 mA, vin ramped in 10 us" powerup overshoot_mv $every $typical "" max mV] \
        [list "supply rejection" "1 kHz, 2 mA, vin 1.2 and 1.32 V" psrr psrr_1k_db $every_at ${typical}_* "40 min" min dB] \
        [list "supply rejection" "1 MHz, 2 mA, vin 1.2 and 1.32 V" psrr psrr_1m_db $every_at ${typical}_* "20 min (stretch)" min dB] \
        [list "quiescent current" "test off, bench bias excluded" iq iq_ua $typical $typical "40 max, typical only" max uA] \
        [list "test load, code 1" "vout 0.95 to 1.05 V" tload i_code1_ma $every_at ${typical}_* "0.100 min (own row)" min mA] \
        [list "test load, code 15" "vout 0.95 to 1.05 V, and ff at -40 C" tload i_code15_ma $every_at ${typical}_* "2.000 max (own row)" max mA] \
        [list "vout movement, mux selecting" "pin at 0 V or 1.0 V, msel stepped" mux vout_glitch_mv $every $typical "30 max (own row)" max mV] \
        [list "comparator trip error" "fb through the divider's resistance" cmp trip_err_mv $every $typical "3 max (own row)" max mV] \
        [list "comparator kickback on fb" "during a decision" cmp kick_mv $every $typical "2 max (own row)" max mV] \
        [list "comparator decision time" "5 mV overdrive" cmp t_decide_ns $every $typical "20 max (own row)" max ns] \
        [list "self-test verdict, good part" "1 is pass" selftest pass $every $typical "1" min "" ] \
        [list "self-test verdict, vref + 60 mV" "1 is pass" selftest pass [lmap c $corners {string cat $c _dvref_0.06}] ${typical}_dvref_0.06 "0" max ""] \
        [list "self-test verdict, vref - 60 mV" "1 is pass, typical only" selftest pass ${typical}_dvref_-0.06 ${typical}_dvref_-0.06 "0" max ""] \
        [list "fb while judged, good part" "lowest over the judged clocks" selftest fb_min_mv $every $typical "" min mV] \
        [list "" "highest over the judged clocks" selftest fb_max_mv $every $typical "" max mV] \
        [list "vout movement, self-test" "good part, from start to 5 us after done" selftest vout_dev_mv $every $typical "50 max (own row)" max mV] \
        [list "test load, peak during a step" "every step up and down, vout 0.95 to 1.05 V, and ff at -40 C" tload i_peak_ma $every_at ${typical}_* "2.000 max (own row)" max mA] \
    ]
    set rows {}
    foreach entry $electrical {
        lassign $entry parameter conditions bench figure patterns typical_patterns limit direction unit
        lassign [spread $spec $bench $figure $patterns $typical_patterns $direction] least middle greatest
        # the comparator and test load benches simulate their block alone
        set view [expr {$bench in {cmp tload} ? "schematic" : "extracted"}]
        lappend rows [list $parameter $conditions [number $least] [number $middle] [number $greatest] \
            $limit $unit $view]
    }
    set table [list_table "20 24 8 8 8 14 7 11" \
        {parameter conditions min typ max limit unit view} $rows]
    set electrical_block "Figures from $run.\n\n$table"

    # model against the transistors at each corner
    set rows {}
    foreach {label figure} {
        "output against load, largest difference from the extracted core (mV)" vout_error_mv
        "phase margin, worst of 0.1 and 2 mA (deg)" pm_deg
        "dropout at 2 mA (mV)" dropout_mv
        "supply rejection at 1 kHz, 2 mA, at the corner's vin (dB)" psrr_1k_db
    } {
        set row [list $label]
        foreach corner $corners {
            lappend row [number [values $spec model $figure $corner]]
        }
        lappend rows $row
    }
    set table [list_table "46 18 18 18" [list figure {*}$corners] $rows]
    set model_block "Figures of the model bench in $run. They come from the model, with its\nparameters taken from the extracted core at each corner.\n\n$table"

    # power-down at each corner, the worst of the two loads where the bench runs both
    set rows {}
    foreach {label figure direction limit} {
        "current from vin with en low (uA)" i_off_ua max "1 max (10 max at ff)"
        "vout peak while vin ramps with en low (mV)" vout_ramp_mv max "100 max"
        "start, en rising to vout within 30 mV (us)" t_start_us max "20 max"
        "overshoot at start (mV)" overshoot_mv max "100 max"
        "peak current from vin at start (mA)" i_peak_ma max "5 max"
        "discharge, en falling to vout below 0.1 V (us)" t_off_us max "50 max"
    } {
        set row [list $label]
        foreach corner $corners {
            lassign [spread $spec pd $figure ${corner}_* - $direction] least - greatest
            lappend row [number [expr {$direction eq "max" ? $greatest : $least}]]
        }
        lappend row $limit
        lappend rows $row
    }
    set table [list_table "40 15 15 15 15" [list figure {*}$corners limit] $rows]
    set power_block "Figures of the power-down bench in $run, at 0.1 and 2 mA, the worst of the two.\nThe core is its extracted layout, the other blocks are schematics.\n\n$table"

    # current limit at each corner and at ff, 1.32 V, -40 C
    set rows {}
    set columns [concat $corners ff_1v32_105c_temp_-40]
    foreach {label figure limit} {
        "onset, vout 10 mV below its value at 1 mA (mA)" onset_ma "3 min"
        "current from vin, vout shorted through 1 Ohm, settled (mA)" short_ma "4 to 10"
        "peak current from vin as the short lands (mA)" peak_ma "printed only"
        "recovery after release, vout within 30 mV (us)" recovery_us "20 max"
        "overshoot after release (mV)" overshoot_mv "100 max"
        "ring-back in an overload of 1.5 times the limit (mV)" overload_ring_mv "1 max"
    } {
        set row [list $label]
        foreach column $columns {
            lappend row [number [values $spec short $figure $column]]
        }
        lappend row $limit
        lappend rows $row
    }
    set table [list_table "40 12 12 12 12 12" \
        [list figure {*}$corners "ff_1v32_105c at -40 C" limit] $rows]
    set limit_block "Figures of the short bench in $run, at 1 mA before the short. The core is its\nextracted layout, the other blocks are schematics.\n\n$table"

    # sequencer
    set rows {}
    foreach {label bench figure limit} {
        "failed checks in the testbench" logic failures "0"
        "outputs unknown after reset" logic unknown_outputs "0"
        "worst setup slack, slow and fast, 5 % derate (ns)" flow setup_slack_ns "0 min"
        "worst hold slack, slow and fast, 5 % derate (ns)" flow hold_slack_ns "0 min"
        "routing and antenna violations" flow route_violations "0"
    } {
        lappend rows [list $label [number [values $spec $bench $figure $typical]] $limit]
    }
    set table [list_table "60 20 20" {figure value limit} $rows]
    set sequencer_block "Figures of the logic and flow benches in $run. The first two come from the\nRTL in Icarus, the others from the routed layout in OpenROAD.\n\n$table"

    set path [file join [file dirname [info script]] datasheet.rst]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set text [replace_block $text "electrical table" $electrical_block]
    set text [replace_block $text "model table" $model_block]
    set text [replace_block $text "power-down table" $power_block]
    set text [replace_block $text "current-limit table" $limit_block]
    set text [replace_block $text "sequencer table" $sequencer_block]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh doc/datasheet_table.tcl SPEC_FOLDER RUN_NAME"
        exit 2
    }
    if {[catch {sheet::main {*}$argv} message]} {
        puts stderr "datasheet_table: $message"
        exit 1
    }
}
