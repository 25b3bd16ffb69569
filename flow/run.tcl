# Runs the sequencer through the kit's stock ORFS flow and prints the flow bench's figures

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow metrics.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

if {![info exists env(FLOW_HOME)] || ![file isfile [file join $env(FLOW_HOME) Makefile]]} {
    fail "FLOW_HOME does not hold the ORFS flow"
}

set work [file join $root build flow]
file delete -force $work
file mkdir $work
set log [file join $work flow.log]

# The flow's own make must not join a calling make's jobs or take its flags.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
    unset -nocomplain env($name)
}

set started [clock seconds]
if {[catch {
    exec make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work NUM_CORES=2 >& $log
}]} {
    set channel [open $log r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    puts stderr [join [lrange $lines end-39 end] \n]
    fail "the ORFS flow failed; see $log"
}
puts stderr "flow: ORFS took [expr {[clock seconds] - $started}] s"

if {[catch {flow::figures [file join $work logs ihp-sg13g2 phelio_seq base]} figures]} {
    fail $figures
}
puts $figures
