# Runs each block's shortest bench once at the crossings and writes doc/crossings.rst from what
# signoff leaves in every run folder

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set config crossings/phelio.toml
set report doc/crossings.rst
set runs build/crossings

# name, process, supply, temperature, passives, corner, moved setting
set crossings {
    {slow_cold ss 1.14 -40 process ss_1v14_m40c {}}
    {fast_hot_low ff 1.14 105 process ff_1v32_105c vdd=1.14}
    {fast_cold_high ff 1.32 -40 process ff_1v32_105c temp=-40}
    {slow_rc_bcs ss 1.14 -40 bcs ss_1v14_m40c_rcbcs {}}
    {fast_rc_wcs ff 1.32 105 wcs ff_1v32_105c_rcwcs {}}
}

# block, bench
set benches {
    {core load}
    {core loop}
    {core short}
    {"test load" tload}
    {comparators cmp}
    {"test mux" mux}
    {"power-down" pd}
}

# Row names by their about text, from the configuration and every file it includes
proc row_names {path} {
    set names [dict create]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^include = "([^"]+)"} $text -> included]} {
        set names [row_names $included]
    }
    foreach block [lrange [split [regsub -all -line {^\[\[spec\]\]$} $text \x01] \x01] 1 end] {
        if {[regexp -line {^name = "([^"]+)"} $block -> name]
                && [regexp -line {^about = "([^"]+)"} $block -> about]} {
            dict set names $about $name
        }
    }
    return $names
}

# Rows of a run's spec/table.md as dicts
proc table_rows {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set rows {}
    foreach line [lrange $lines 2 end] {
        if {![string match |* $line]} {
            continue
        }
        set cells {}
        foreach cell [lrange [split $line |] 1 end-1] {
            lappend cells [string trim $cell]
        }
        if {[llength $cells] != 8} {
            error "$path: a row with [llength $cells] cells: $line"
        }
        lassign $cells about limit worst unit where least greatest status
        lappend rows [dict create about $about limit $limit worst $worst unit $unit \
            where $where status $status]
    }
    return $rows
}

proc run_bench {bench corner moved folder} {
    set command [list signoff sim -j 8 --samples 0 --out $folder $::config $bench --corner $corner]
    if {$moved ne ""} {
        lappend command --at $moved
    }
    set start [clock milliseconds]
    set status [catch {exec {*}$command 2>@1} log]
    set seconds [expr {round(([clock milliseconds] - $start) / 1000.0)}]
    set channel [open $folder.log w]
    puts $channel [join $command]
    puts $channel $log
    close $channel
    return [list $status $seconds]
}

proc csv_cell {text} {
    return "\"[string map {\" \"\"} $text]\""
}

set names [row_names $config]
file mkdir $runs
set started [clock seconds]
set results {}
set misses {}

foreach crossing $crossings {
    lassign $crossing crossing_name process supply temp passives corner moved
    set words "$process, $supply V, $temp C"
    if {$passives ne "process"} {
        append words ", res and cap $passives"
    }
    foreach entry $benches {
        lassign $entry block bench
        set folder [file join $runs $bench.$crossing_name]
        lassign [run_bench $bench $corner $moved $folder] status seconds
        puts "$bench at $words: ${seconds} s"
        set run "$folder, $seconds s"
        set table [file join $folder spec table.md]

        # a run that leaves no table is a failure of every row of the bench
        if {![file exists $table]} {
            set result [list $block $bench $words "no figure" "" \
                "failed, the run left no table (exit $status)" $run]
            lappend results $result
            lappend misses $result
            continue
        }
        foreach row [table_rows $table] {
            set about [dict get $row about]
            set name [expr {[dict exists $names $about] ? [dict get $names $about] : $about}]
            set where [dict get $row where]
            set figure "[dict get $row worst] [dict get $row unit] at $where"
            set status [dict get $row status]
            set result [list $block $bench $words $figure "$name, [dict get $row limit]" $status $run]
            lappend results $result
            if {![string match "met*" $status]} {
                lappend misses $result
            }
        }
    }
}
set minutes [expr {round(([clock seconds] - $started) / 60.0)}]
set date [clock format $started -format %Y-%m-%d -gmt 1]

# Paragraph text folded at 100 characters
proc paragraph {channel text} {
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > 100} {
            puts $channel $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    puts $channel $line
    puts $channel ""
}

set channel [open $report w]
puts $channel "Crossings"
puts $channel "========="
puts $channel ""
paragraph $channel "On $date the shortest bench of each block was run once, outside CI, at the crossings\
    of the specification's ranges, by `make crossings` in $minutes minutes. This file was written\
    from that run by doc/crossings.tcl. The core is simulated from its extracted layout and every\
    other block from its schematic, which is what signoff's verdict 'met on the schematic' means."
paragraph $channel "Each figure is the worst of its row at that crossing, and the verdict is the status\
    that signoff left in the run's spec/table.md. The rows that take mismatch samples (accuracy\
    over 40 seeds and the comparator offsets) were left out with `--samples 0`, so matching is\
    judged at the sign-off corners only. tload_lsb_typ holds at typical in sign-off, and here it\
    shows how far the ratio moves. tload_code15_ff_cold, short_current_ff_cold and\
    short_overload_ring_ff_cold set their own temperature of -40 C, which their place in the figure\
    column shows."
puts $channel "=============== ======= ========= ============ ================="
puts $channel "crossing        process supply    temperature  resistors and MIM"
puts $channel "=============== ======= ========= ============ ================="
foreach crossing $crossings {
    lassign $crossing crossing_name process supply temp passives
    if {$passives eq "process"} {
        set passives "as the process"
    }
    puts $channel [format "%-15s %-7s %-9s %-12s %s" $crossing_name $process "$supply V" "$temp C" $passives]
}
puts $channel "=============== ======= ========= ============ ================="
puts $channel ""
puts $channel "Results"
puts $channel "-------"
puts $channel ""
puts $channel ".. csv-table::"
puts $channel "   :header: block, bench, crossing, figure, limit, verdict, run"
puts $channel ""
foreach result $results {
    set cells {}
    foreach cell $result {
        lappend cells [csv_cell $cell]
    }
    puts $channel "   [join $cells {, }]"
}
puts $channel ""
puts $channel "Misses"
puts $channel "------"
puts $channel ""
if {[llength $misses] == 0} {
    puts $channel "Every row was met at every crossing."
} else {
    foreach miss $misses {
        lassign $miss block bench words figure limit status run
        puts $channel "- $block, $bench bench, $words: $figure against $limit ($status)."
    }
}
close $channel

puts "wrote $report, [llength $results] results, [llength $misses] not met"
