# model bench: the Verilog-A model's parameters from the extracted core, then the model against it

source [file join [file dirname [file normalize [info script]]] measure_model.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set osdi [file join $root build model phelio_ldo.osdi]
set loads {1e-4 3e-4 1e-3 2e-3}
set middle 2
set low_frequency 100.0
set cap_frequency 1e5
set overdrive 0.3

proc write_deck {name title body} {
    global folder
    set path [file join $folder $name]
    set channel [open $path w]
    puts $channel "$title\n\n[string trim $body]\n\n.end"
    close $channel
    return $path
}

# A deck of the fitted model in the bench surroundings: the supply source's value, the net that
# the model's fb_ea input sits on, the load current, any more elements, and the control lines
proc model_deck {name title supply feedback load elements control} {
    global surroundings osdi
    return [write_deck $name $title "
$surroundings
VSUP vsup 0 $supply
RSUP vsup vin 0.2
NLDO vin 0 vout vref fb $feedback phelio_ldo_fitted
ILOAD vout 0 $load
$elements
.control
pre_osdi $osdi
set wr_singlescale
set wr_vecnames
[string trim $control]
.endc
"]
}

proc read_data {name} {
    global folder
    return [measure::read [file join $folder $name]]
}

proc format_value {value} {
    return [format %.6g $value]
}

measure::main {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP SIGNOFF_CORNER} {
        if {![info exists env($name)]} {
            error "$name is not set; run this bench through signoff"
        }
    }
    set folder $env(SIGNOFF_DIR)
    set header $env(SIGNOFF_HEADER)
    set netlist $env(SIGNOFF_NETLIST)
    set ut [expr {8.617333262e-5 * ($env(SIGNOFF_TEMP) + 273.15)}]
    if {![file exists $osdi]} {
        error "missing $osdi; run make model"
    }

    # ---- transistors: core and output capacitor against load

    set deck [write_deck core_load.sp "* model bench: extracted core and output capacitor against load" "
.include $header
.include $netlist

* The load bench's surroundings around the core and its output capacitor. The rest of the macro
* is left out on both sides of the comparison: the test load with its 16 uA bleed, the
* comparators, the test mux and the wire loads between blocks.
VSUP vsup 0 {vdd}
RSUP vsup vin 0.2
VREFSRC vref_src 0 0.8
RREF vref_src vref 1k
CREF vref 0 2p
IBIAS 0 ibias 10u
RBIAS ibias 0 10meg
CBIAS ibias 0 1p

XCORE vin 0 vout vref fb fb gate ibias phelio_core
XCOUT vout 0 phelio_cout

ILOAD vout 0 1m
CLOAD vout 0 2p

* With an ideal sink and the pass device off, vout below ground is a DC solution too; at slow
* and cold the core settled there at 2 mA from 1.32 V, so every sweep starts from vout at 1 V.
.nodeset v(vout)=1.0

.control
set wr_singlescale
set wr_vecnames
dc ILOAD 0.1m 2m 0.05m
let vout = v(vout)
let vgate = v(gate)
let vin = v(vin)
let vfb = v(fb)
wrdata core_load.txt vout vgate vin vfb
.endc
"]
    model::run $deck core_load.txt
    set sweep [read_data core_load.txt]
    model::check_regulates [measure::column $sweep vout] "the extracted core"
    set points {}
    foreach load $loads {
        set point {}
        foreach name {vin vgate vout vfb} {
            dict set point $name [model::nearest $sweep $name $load]
        }
        lappend points $point
    }
    set op [lindex $points $middle]

    # ---- divider at DC, with vin at vout so that the pass device carries nothing, and phelio_cout

    set vout_op [dict get $op vout]
    set deck [write_deck passives.sp "* model bench: divider ratio and current, output capacitor" "
.include $header
.include $netlist

VIN vin 0 $vout_op
VOUT vout 0 $vout_op
VG gate 0 $vout_op
VFBEA fb_ea 0 [dict get $op vfb]
VREF vref 0 0.8
IBIAS 0 ibias 10u
RBIAS ibias 0 10meg
XCORE vin 0 vout vref fb fb_ea gate ibias phelio_core

VCOUT cout 0 dc 0 ac 1
XCOUT cout 0 phelio_cout

.control
set wr_singlescale
set wr_vecnames
op
let idivider = -i(vout)
let vfb = v(fb)
let vdivider = v(vout)
wrdata divider.txt idivider vfb vdivider
ac dec 10 1k 10meg
let icout = -i(vcout)
wrdata cout.txt icout
.endc
"]
    model::run $deck {divider.txt cout.txt}
    set divider [read_data divider.txt]
    set current [lindex [measure::column $divider idivider] 0]
    set tap [lindex [measure::column $divider vfb] 0]
    set top [lindex [measure::column $divider vdivider] 0]
    if {$current <= 0.0 || $tap <= 0.0 || $tap >= $top} {
        error "the divider gave $tap V of $top V at $current A"
    }
    set parameter(r_top) [expr {($top - $tap) / $current}]
    set parameter(r_bottom) [expr {$tap / $current}]
    set c_cout [model::capacitance [model::ac_point [read_data cout.txt] icout $cap_frequency] $cap_frequency]

    # ---- EA, gate and output nodes, each node held by a source, at every load point

    set control {}
    set index 0
    foreach point $points {
        lassign [dict values $point] vin vgate vout vfb
        append control "
alter VIN dc = $vin
alter VFB dc = $vfb
alter VFBEA dc = $vfb
alter VG dc = $vgate
alter VOUT dc = $vout
dc VFBEA [expr {$vfb - 3e-3}] [expr {$vfb + 3e-3}] 0.25m
let ig = i(vg)
let iin = -i(vin)
let iout = i(vout)
wrdata ea_$index.txt ig iin iout
alter VFBEA dc = $vfb
"
        foreach {drive currents} {vfbea {vg vfbea} vg {vg vout} vout {vg vfb vout} vin {vg vout} vfb {vfb}} {
            append control "alter @${drive}\[acmag\] = 1
ac dec 20 100 1g
[join [lmap name $currents {string cat "let i$name = i($name)"}] \n]
wrdata ac_${drive}_$index.txt [join [lmap name $currents {string cat i $name}]]
alter @${drive}\[acmag\] = 0
"
        }
        if {$index == $middle} {
            append control "
dc VFBEA [expr {$vfb - $overdrive}] [expr {$vfb + $overdrive}] $overdrive
let ig = i(vg)
wrdata swing.txt ig
alter VFBEA dc = $vfb
alter VOUT dc = $vin
dc VG 0 $vgate 2.5m VFBEA [expr {$vfb - 40e-3}] [expr {$vfb - 4e-3}] 4m
let ig = i(vg)
let vfbea = v(fb_ea)
wrdata sink.txt ig vfbea
dc VG $vgate $vin 2.5m VFBEA [expr {$vfb + 4e-3}] [expr {$vfb + 40e-3}] 4m
let ig = i(vg)
let vfbea = v(fb_ea)
wrdata source.txt ig vfbea
alter VOUT dc = $vout
alter VFBEA dc = $vfb
alter VG dc = $vgate
"
        }
        incr index
    }
    set results {swing.txt sink.txt source.txt}
    foreach index {0 1 2 3} {
        lappend results ea_$index.txt
        foreach drive {vfbea vg vout vin vfb} {
            lappend results ac_${drive}_$index.txt
        }
    }
    set deck [write_deck core_blocks.sp "* model bench: EA, Miller and gate capacitance, output node and supply feed-through" "
.include $header
.include $netlist

VIN vin 0 1.2
VREF vref 0 0.8
IBIAS 0 ibias 10u
RBIAS ibias 0 10meg
CBIAS ibias 0 1p
VFB fb 0 0.8
VFBEA fb_ea 0 0.8
VG gate 0 0.6
VOUT vout 0 1.0
XCORE vin 0 vout vref fb fb_ea gate ibias phelio_core

.control
set wr_singlescale
set wr_vecnames
$control
.endc
"]
    model::run $deck $results

    # EA at the middle load point
    lassign [dict values $op] vin vgate vout vfb
    set ea [read_data ea_$middle.txt]
    lassign [model::ea_gain [measure::scale $ea] [measure::column $ea ig] 0.8] \
        parameter(gm) parameter(v_offset)
    set pass_op [expr {[model::nearest $ea iout $vfb] + ($vout - $vfb) / $parameter(r_top)}]
    set parameter(i_quiescent) [expr {[model::nearest $ea iin $vfb] - $pass_op}]
    set parameter(vin_op) $vin
    set parameter(gate_op) $vgate

    # EA output swing. The current at full overdrive gives i_max. Each mirror's compliance
    # comes from the gate level at which the EA balances for a small overdrive, which is where
    # the loop leaves the gate in dropout; the model's own equation gives the share there. The
    # sweeps of the gate hold vout at vin, because with the gate low and vout at its operating
    # point the pass device carries tens of mA and the current limit's clamp drives the gate too.
    set swing [measure::column [read_data swing.txt] ig]
    if {[llength $swing] != 3} {
        error "the overdrive sweep has [llength $swing] points, expected 3"
    }
    set parameter(i_max) [expr {0.5 * ([lindex $swing 2] - [lindex $swing 0])}]
    set half [expr {0.5 * $parameter(i_max)}]
    set middle_conductance [expr {-[lindex [model::ac_point [read_data ac_vg_$middle.txt] ivg $low_frequency] 0]}]
    foreach side {sink source} {
        set data [read_data $side.txt]
        set headrooms {}
        set shares {}
        foreach pair [model::zero_crossings [measure::scale $data] [measure::column $data ig] \
                [measure::column $data vfbea]] {
            lassign $pair input gate
            set t [expr {tanh($parameter(gm) * ($input - 0.8 - $parameter(v_offset)) / $parameter(i_max))}]
            set leak [expr {($gate - $vgate) * $middle_conductance}]
            if {$side eq "sink"} {
                lappend headrooms $gate
                lappend shares [expr {((1.0 + $t) * $half - $leak) / ((1.0 - $t) * $half)}]
            } else {
                lappend headrooms [expr {$vin - $gate}]
                lappend shares [expr {((1.0 - $t) * $half + $leak) / ((1.0 + $t) * $half)}]
            }
        }
        lassign [model::compliance $headrooms $shares] edge knee
        if {$side eq "sink"} {
            set parameter(v_floor) $edge
            set parameter(v_floor_knee) $knee
        } else {
            set parameter(v_ceiling) $edge
            set parameter(v_ceiling_knee) $knee
        }
    }

    # Output conductance and supply feed-through against the gate level over the load points, less
    # the part that the compliance terms already give, in the forms of the model. At fast and hot
    # the gate sits within 0.3 V of vin, where the source mirror's compliance is most of both.
    set gates {}
    set conductances {}
    set feeds {}
    set index 0
    foreach point $points {
        set gate [dict get $point vgate]
        set headroom [expr {[dict get $point vin] - $gate}]
        set source_slope [model::compliance_slope $half $parameter(v_ceiling) $parameter(v_ceiling_knee) $headroom]
        set sink_slope [model::compliance_slope $half $parameter(v_floor) $parameter(v_floor_knee) $gate]
        set conductance [expr {-[lindex [model::ac_point [read_data ac_vg_$index.txt] ivg $low_frequency] 0]
            - $source_slope - $sink_slope}]
        if {$conductance <= 0.0} {
            error "the EA output conductance less its compliance is not positive ($conductance S) at [lindex $loads $index] A"
        }
        lappend gates $gate
        lappend conductances $conductance
        lappend feeds [expr {[lindex [model::ac_point [read_data ac_vin_$index.txt] ivg $low_frequency] 0] - $source_slope}]
        incr index
    }
    lassign [model::line_fit $gates [lmap conductance $conductances {expr {log($conductance)}}]] \
        parameter(k_out) intercept
    set parameter(r_out) [expr {exp(-$parameter(k_out) * $vgate - $intercept)}]
    set bounded [lmap gate $gates {expr {tanh($gate - $vgate)}}]
    lassign [model::line_fit $bounded $feeds] parameter(g_supply_slope) parameter(g_supply)

    set gate_drive [read_data ac_vg_$middle.txt]
    set gate_total [expr {-[model::capacitance [model::ac_point $gate_drive ivg $cap_frequency] $cap_frequency]}]

    set input_drive [read_data ac_vfbea_$middle.txt]
    set frequencies [measure::scale $input_drive]
    set parameter(f_mirror) [model::pole_pair $frequencies [complex_column $input_drive ivg]]
    set parameter(c_in) [expr {-[model::capacitance [model::ac_point $input_drive ivfbea $cap_frequency] $cap_frequency]}]

    set output_drive [read_data ac_vout_$middle.txt]
    set parameter(c_miller) [model::capacitance [model::ac_point $output_drive ivg $cap_frequency] $cap_frequency]
    set parameter(c_ff) [model::capacitance [model::ac_point $output_drive ivfb $cap_frequency] $cap_frequency]
    set output_total [expr {-[model::capacitance [model::ac_point $output_drive ivout $cap_frequency] $cap_frequency]}]

    set supply_drive [read_data ac_vin_$middle.txt]
    set parameter(c_gate_vin) [model::capacitance [model::ac_point $supply_drive ivg $cap_frequency] $cap_frequency]
    set parameter(c_out_vin) [model::capacitance [model::ac_point $supply_drive ivout $cap_frequency] $cap_frequency]

    set tap_drive [read_data ac_vfb_$middle.txt]
    set tap_total [expr {-[model::capacitance [model::ac_point $tap_drive ivfb $cap_frequency] $cap_frequency]}]

    set parameter(c_gate) [expr {$gate_total - $parameter(c_miller) - $parameter(c_gate_vin)}]
    set parameter(c_fb) [expr {$tap_total - $parameter(c_ff)}]
    set parameter(c_out) [expr {$c_cout + $output_total - $parameter(c_miller) - $parameter(c_ff) - $parameter(c_out_vin)}]

    # pass device gm and gds at the load points
    set targets {}
    set index 0
    foreach point $points {
        set gm [expr {-[lindex [model::ac_point [read_data ac_vg_$index.txt] ivout $low_frequency] 0]}]
        set output_drive [read_data ac_vout_$index.txt]
        set gds [expr {-[lindex [model::ac_point $output_drive ivout $low_frequency] 0]
            - [lindex [model::ac_point $output_drive ivfb $low_frequency] 0]}]
        lappend targets [list [expr {[dict get $point vin] - [dict get $point vgate]}] \
            [expr {[dict get $point vin] - [dict get $point vout]}] $gm $gds]
        incr index
    }

    # ---- pass device: current against vsg and vsd, down to the gate at 0 V

    set deck [write_deck core_pass.sp "* model bench: pass device current against source-gate and source-drain voltage" "
.include $header
.include $netlist

VIN vin 0 $vin
VREF vref 0 0.8
IBIAS 0 ibias 10u
RBIAS ibias 0 10meg
VFBEA fb_ea 0 $vfb
VG gate 0 $vgate
VOUT vout 0 $vout
* The tap follows vout, so the divider's top resistor carries nothing and the pass current is
* the sum of what VOUT and VFB take.
VFB fb vout 0
XCORE vin 0 vout vref fb fb_ea gate ibias phelio_core

.control
set wr_singlescale
set wr_vecnames
dc VG [expr {$vin - 0.25}] 0 -25m VOUT [expr {$vin - 0.02}] [expr {$vin - 0.36}] -30m
let ipass = i(vout) - i(vfb)
let vsg = v(vin) - v(gate)
let vsd = v(vin) - v(vout)
wrdata pass.txt vsg vsd ipass
.endc
"]
    model::run $deck pass.txt
    set grid [read_data pass.txt]
    set samples {}
    foreach vsg [measure::column $grid vsg] vsd [measure::column $grid vsd] current [measure::column $grid ipass] {
        if {$current >= 20e-6 && $vsg <= 1.1} {
            lappend samples [list $vsg $vsd $current]
        }
    }
    lassign [model::fit_pass $samples $targets $ut] fitted residual
    lassign $fitted log_spec parameter(v_threshold) parameter(n_slope) parameter(theta) \
        parameter(lambda) parameter(vdsat0) parameter(k_vdsat)
    set parameter(i_spec) [expr {exp($log_spec)}]

    # ---- parameters

    set card [file join $folder phelio_ldo.model]
    set channel [open $card w]
    puts $channel "* phelio_ldo parameters at $env(SIGNOFF_CORNER), written by model/characterise.tcl"
    puts $channel ".model phelio_ldo_fitted phelio_ldo"
    foreach name [lsort [array names parameter]] {
        puts $channel "+ $name=[format_value $parameter($name)]"
    }
    close $channel

    set report [file join $folder parameters.txt]
    set channel [open $report w]
    puts $channel "# phelio_ldo at $env(SIGNOFF_CORNER) from the extracted core, written by model/characterise.tcl"
    foreach name [lsort [array names parameter]] {
        puts $channel "# $name [format_value $parameter($name)]"
    }
    puts $channel "# pass fit rms log error [format %.4f $residual] over [llength $samples] samples"
    puts $channel "# load vsg vsd gm gds (transistors) gm gds (fit)"
    foreach load $loads target $targets {
        lassign $target vsg vsd gm gds
        lassign [model::pass_slopes $fitted $vsg $vsd $ut] gm_fit gds_fit
        puts $channel "# $load [format %.4f $vsg] [format %.4f $vsd] [format_value $gm] [format_value $gds] [format_value $gm_fit] [format_value $gds_fit]"
    }
    close $channel
    puts "# model parameters in $card"

    # ---- the model in the same surroundings

    set surroundings "
.include $header
.include phelio_ldo.model

VREFSRC vref_src 0 0.8
RREF vref_src vref 1k
CREF vref 0 2p
CLOAD vout 0 2p
.nodeset v(vout)=1.0
"
    set deck [model_deck model_load.sp "* model bench: the model against load" "{vdd}" fb 1m "" "
dc ILOAD 0.1m 2m 0.05m
let vout = v(vout)
wrdata model_load.txt vout"]
    model::run $deck model_load.txt

    set deck [model_deck model_loop.sp "* model bench: loop gain of the model, broken between fb and fb_ea" \
        "{vdd}" fb_ea 0.1m "
* Middlebrook probe as in the loop bench
VINJ fb_ea fb dc 0 ac 1
IINJ 0 fb dc 0 ac 0
" [join [lmap load {1e-4 2e-3} {string cat "alter ILOAD dc = $load\n" [join [lmap {injection voltage_mag current_mag} {
    voltage 1 0
    current 0 1
} {string cat "alter @vinj\[acmag\] = $voltage_mag
alter @iinj\[acmag\] = $current_mag
ac dec 50 10 1g
let forward = v(fb_ea)
let return = v(fb)
let probe = i(vinj)
wrdata ${injection}_$load.txt forward return probe"}] \n]}] \n]]
    model::run $deck {voltage_1e-4.txt current_1e-4.txt voltage_2e-3.txt current_2e-3.txt}

    set deck [model_deck model_dropout.sp "* model bench: dropout of the model at 2 mA" 1.32 fb 2m "" "
dc VSUP 1.32 0.9 -2m
let vin = v(vin)
let vout = v(vout)
wrdata model_dropout.txt vin vout"]
    model::run $deck model_dropout.txt

    set deck [model_deck model_psrr.sp "* model bench: supply rejection of the model at 2 mA" \
        "dc {vdd} ac 1" fb 2m "" "
ac dec 20 100 10meg
let ripple_in = v(vin)
let ripple_out = v(vout)
wrdata model_psrr.txt ripple_in ripple_out"]
    model::run $deck model_psrr.txt

    # ---- figures

    set model_sweep [read_data model_load.txt]
    model::check_regulates [measure::column $model_sweep vout] "the model"
    set error [model::max_error [measure::scale $model_sweep] [measure::column $model_sweep vout] \
        [measure::scale $sweep] [measure::column $sweep vout] 1e-4 2e-3]

    set margins {}
    foreach load {1e-4 2e-3} {
        lappend margins [list $load [model::loop_margin [file join $folder voltage_$load.txt] \
            [file join $folder current_$load.txt]]]
    }
    set margin [lindex [model::worst_margin $margins] 0]

    set dropout_data [read_data model_dropout.txt]
    set dropout [dropout [measure::column $dropout_data vin] [measure::column $dropout_data vout]]

    set psrr_data [read_data model_psrr.txt]
    set columns [list [measure::scale $psrr_data]]
    foreach name {ripple_in ripple_in.im ripple_out ripple_out.im} {
        lappend columns [measure::column $psrr_data $name]
    }

    puts "# vout_error_mv compares the model with the extracted core and phelio_cout; the rest are the model's"
    puts "# model phase margin [join [lmap pair $margins {format "%.2f deg at %g A" [lindex $pair 1] [lindex $pair 0]}] {, }]"
    measure::emit vout_error_mv [expr {1000.0 * $error}]
    measure::emit pm_deg $margin
    measure::emit dropout_mv [expr {1000.0 * $dropout}]
    measure::emit psrr_1k_db [rejection_db {*}$columns 1e3]
}
