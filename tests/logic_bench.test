# Tests of the logic bench's make target, with stand-in testbenches

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases logic]
set scratch [file join $root build logic_test]

# Run the target with stand-ins for the two testbenches; returns {status stdout}
proc run_bench {seq_tb reset_tb} {
    set status [catch {
        exec make -s -C $::root logic-bench LOGIC_DIR=$::scratch \
            LOGIC_TB=[file join $::cases $seq_tb] \
            LOGIC_RESET_TB=[file join $::cases $reset_tb] 2>/dev/null
    } output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status $output]
}

test known-answer {failed checks and both figures pass through in order} -body {
    run_bench seq_tb_known.sv reset_tb_known.sv
} -result {0 {FAIL stub: first check
FAIL stub: second check
failures = 2
UNKNOWN stub: pass x
unknown_outputs = 3}}

test no-end-line {a testbench that stops before its end line fails and prints no figure} -body {
    run_bench seq_tb_no_end.sv reset_tb_known.sv
} -result {1 {}}

test fatal {a testbench that dies in $fatal fails and prints no figure} -body {
    run_bench seq_tb_fatal.sv reset_tb_known.sv
} -result {1 {}}

test garbled-source {a testbench that does not compile fails and prints no figure} -body {
    run_bench seq_tb_garbled.sv reset_tb_known.sv
} -result {1 {}}

test two-figures {a figure printed twice fails} -body {
    run_bench seq_tb_two_figures.sv reset_tb_known.sv
} -result {1 {}}

test garbled-figure {a figure that is not an integer fails} -body {
    run_bench seq_tb_garbled_figure.sv reset_tb_known.sv
} -result {1 {}}

test reset-no-end-line {a reset test that stops before its end line fails and prints no figure} -body {
    run_bench seq_tb_known.sv reset_tb_no_end.sv
} -result {1 {}}

test missing-source {a testbench file that is not there fails} -body {
    run_bench no_such_tb.sv reset_tb_known.sv
} -result {1 {}}

file delete -force $scratch
cleanupTests
