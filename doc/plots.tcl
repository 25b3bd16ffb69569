# Makes the datasheet's curves in doc/plots/ from signoff sim runs of the macro (make plots)

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root benches post loop.tcl]

set config signoff/phelio.toml
set work [file join $root build plots]
set output [file join $root doc plots]
set typical tt_1v20_27c
set corners {tt_1v20_27c ss_1v14_m40c ff_1v32_105c}
set view "core extracted (C), other blocks schematic"

file delete -force $work
file mkdir $work $output

# One signoff sim run of a bench at one corner, without mismatch samples. The run's files are
# copied out at once, because the next run of the same bench empties its folder.
proc simulate {bench corner files {at {}}} {
    set command [list signoff sim $::config $bench --corner $corner --samples 0]
    set folder $corner
    if {$at ne ""} {
        lappend command --at $at
        foreach {name value} [split $at =] {
            append folder _${name}_$value
        }
    }
    set log [file join $::work $bench.$folder.log]
    if {[catch {exec {*}$command >$log 2>@1} message]} {
        error "signoff sim $bench at $folder failed, see $log"
    }
    set copies {}
    foreach file $files {
        set source [file join $::root build signoff phelio.sim.$bench spec $bench $folder $file]
        if {![file exists $source]} {
            error "signoff sim $bench at $folder wrote no $file"
        }
        set copy [file join $::work $bench.$folder.$file]
        file copy -force $source $copy
        lappend copies $copy
    }
    return $copies
}

proc gnuplot {name script} {
    set path [file join $::work $name.gp]
    set channel [open $path w]
    puts $channel "set terminal pngcairo size 640,400 font ',9'"
    puts $channel "set output '[file join $::output $name.png]'"
    puts $channel "set grid"
    puts $channel "set key top right"
    puts $channel $script
    close $channel
    exec gnuplot $path
}

# "ss, 1.14 V, -40 C" from ss_1v14_m40c, with the supply replaced where a run sets its own
proc corner_label {corner {supply {}}} {
    regexp {^(..)_(\d)v(\d+)_(m?)(\d+)c$} $corner -> process volts hundredths minus degrees
    set sign [expr {$minus eq "m" ? "-" : ""}]
    if {$supply eq ""} {
        set supply $volts.$hundredths
    }
    return "$process, $supply V, $sign$degrees C"
}

# loop gain in dB and degrees from the loop bench's two injections
proc loop_table {voltage current path} {
    lassign [loop_response $voltage $current] frequencies magnitudes phases
    set channel [open $path w]
    foreach frequency $frequencies magnitude $magnitudes phase $phases {
        puts $channel "$frequency $magnitude $phase"
    }
    close $channel
}

# load regulation
set lines {}
foreach corner $corners {
    set data [simulate load $corner load.txt]
    lappend lines "'$data' every ::1 using (\$1*1e3):(\$2*1e3) with lines title '[corner_label $corner]'"
}
gnuplot load_regulation "
set title \"Output against load\\n(signoff sim load, $view)\"
set xlabel 'load (mA)'
set ylabel 'vout (mV)'
set yrange \[990:1010\]
plot [join $lines {, }]"

# current limit, load swept past the limit
set lines {}
foreach corner $corners {
    set data [simulate short $corner short_sweep.txt]
    lappend lines "'$data' every ::1 using (\$1*1e3):2 with lines title '[corner_label $corner]'"
}
gnuplot current_limit "
set title \"Output against load up to 15 mA\\n(signoff sim short, $view)\"
set xlabel 'load setting (mA)'
set ylabel 'vout (V)'
set xrange \[0:15\]
set yrange \[0:1.1\]
plot [join $lines {, }]"

# loop gain at the ends of the load range
set magnitude {}
set phase {}
foreach load {0.0001 0.002} {
    lassign [simulate loop $typical {voltage.txt current.txt} iload=$load] voltage current
    set table [file join $work loop_$load.dat]
    loop_table $voltage $current $table
    set label "[expr {$load * 1e3}] mA"
    lappend magnitude "'$table' using 1:2 with lines title '$label'"
    lappend phase "'$table' using 1:3 with lines title '$label'"
}
gnuplot loop_gain "
set multiplot layout 2,1 title \"Loop gain at [corner_label $typical]\\n(signoff sim loop, $view)\"
set logscale x
set format x '10^{%L}'
set xrange \[10:1e9\]
set ylabel 'gain (dB)'
plot [join $magnitude {, }], 0 notitle linetype -1
set xlabel 'frequency (Hz)'
set ylabel 'phase (deg)'
set yrange \[-270:0\]
plot [join $phase {, }], -180 notitle linetype -1
unset multiplot"

# supply rejection at 2 mA, from the 1.2 V rail at every corner
set lines {}
foreach corner $corners {
    set data [simulate psrr $corner psrr.txt vdd=1.2]
    lappend lines "'$data' every ::1 using 1:(20*log10(sqrt(\$2**2+\$3**2)/sqrt(\$4**2+\$5**2))) with lines title '[corner_label $corner 1.20]'"
}
gnuplot psrr "
set title \"Supply rejection at 2 mA, vin 1.2 V\\n(signoff sim psrr, $view)\"
set logscale x
set format x '10^{%L}'
set xlabel 'frequency (Hz)'
set ylabel 'rejection (dB)'
set key bottom left
plot [join $lines {, }]"

# load step 0.1 to 2 mA and back
set lines {}
foreach corner $corners {
    set data [simulate step $corner step.txt]
    lappend lines "'$data' every ::1 using (\$1*1e6):(\$2*1e3) with lines title '[corner_label $corner]'"
}
gnuplot load_step "
set title \"Load step 0.1 to 2 mA and back, 1 us edges\\n(signoff sim step, $view)\"
set xlabel 'time (us)'
set ylabel 'vout (mV)'
set xrange \[3:21\]
plot [join $lines {, }]"

# power-up at 1 mA
set data [simulate powerup $typical powerup.txt]
gnuplot powerup "
set title \"Power-up at 1 mA, [corner_label $typical]\\n(signoff sim powerup, $view)\"
set xlabel 'time (us)'
set ylabel 'voltage (V)'
set key bottom right
set xrange \[0:20\]
plot '$data' every ::1 using (\$1*1e6):2 with lines title 'vin', \
     '$data' every ::1 using (\$1*1e6):3 with lines title 'vout'"

# self-test run on a good part
set data [simulate selftest $typical selftest.txt]
gnuplot selftest "
set multiplot layout 2,1 title \"Self-test on a good part, [corner_label $typical]\\n(signoff sim selftest, $view)\"
set key outside right
set xrange \[0:53\]
set ylabel 'vout (mV)'
set yrange \[940:1060\]
plot '$data' every ::1 using (\$1*1e6):(\$9*1e3) with lines title 'vout', \
     950 title '-50 mV' linetype -1 dashtype 2, 1050 title '+50 mV' linetype -1 dashtype 2
set xlabel 'time (us)'
set ylabel 'logic, stacked'
set yrange \[-0.2:4.4\]
set ytics ('0' 0, '1' 1.2, '0' 1.5, '1' 2.7, '0' 3.0, '1' 4.2)
plot '$data' every ::1 using (\$1*1e6):5 with lines title 'test\\_en', \
     '$data' every ::1 using (\$1*1e6):(\$6+1.5) with lines title 'done', \
     '$data' every ::1 using (\$1*1e6):(\$7+3.0) with lines title 'pass'
unset multiplot"

# power-down and start at 2 mA
set data [simulate pd $typical pd.txt iload=0.002]
gnuplot powerdown "
set multiplot layout 2,1 title \"Power-down and start at 2 mA, [corner_label $typical]\\n(signoff sim pd, $view)\"
set key outside right
set xrange \[0:40\]
set ylabel 'volts'
set yrange \[-0.1:1.4\]
plot '$data' every ::1 using (\$1*1e6):4 with lines title 'en', \
     '$data' every ::1 using (\$1*1e6):3 with lines title 'vout'
set xlabel 'time (us)'
set ylabel 'from vin (mA)'
set autoscale y
plot '$data' every ::1 using (\$1*1e6):(\$2*1e3) with lines title 'current'
unset multiplot"

# model against the extracted core
lassign [simulate model $typical {model_load.txt core_load.txt}] model core
gnuplot model_agreement "
set title \"Verilog-A model and extracted core against load, [corner_label $typical]\\n(signoff sim model, core extracted (C) with the output capacitor)\"
set xlabel 'load (mA)'
set ylabel 'vout (mV)'
set format y '%.2f'
plot '$core' every ::1 using (\$1*1e3):(\$2*1e3) with lines linewidth 4 title 'extracted core', \
     '$model' every ::1 using (\$1*1e3):(\$2*1e3) with lines title 'model'"

puts "plots written to $output"
