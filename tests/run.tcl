# Runs every tests/*.test file in its own tclsh and fails on any failed case
# that is not listed in tests/known_misses, or on a file that does not finish.

set here [file dirname [file normalize [info script]]]

set known {}
set misses_file [file join $here known_misses]
if {[file exists $misses_file]} {
    set channel [open $misses_file r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend known [lindex $line 0]
        }
    }
    close $channel
}

set status 0
foreach file [lsort [glob -directory $here *.test]] {
    set name [file tail $file]
    catch {exec tclsh $file 2>@1} output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total passed skipped failed]} {
        puts "$name: did not finish"
        puts $output
        set status 1
        continue
    }
    set failures [regexp -all -inline -line {^==== (\S+) .* FAILED$} $output]
    set unexpected {}
    foreach {line case} $failures {
        if {$case in $known} {
            puts "$name: $case failed, a listed miss"
        } else {
            lappend unexpected $case
        }
    }
    if {$skipped > 0} {
        puts "$name: $skipped skipped"
        puts $output
        set status 1
    }
    if {[llength $unexpected] > 0} {
        puts $output
        puts "$name: failed [join $unexpected {, }]"
        set status 1
    }
    puts "$name: $total cases, $passed passed, $failed failed"
}
exit $status
