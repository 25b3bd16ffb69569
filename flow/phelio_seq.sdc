# Self-test sequencer: 5 MHz bench clock, ports as the LDO's analog macro and the tester see them

source /opt/signoff/sdc.tcl

create_clock -name clk -period 200 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [get_ports {test_en tl[*]}]
# the output pad's c2p pin takes about 40 fF
set_load 0.050 [get_ports {done pass}]

set outside [at_mean_arrival clk]

# The comparators decide within 20 ns of the rising edge at the slow corner.
set_input_delay {*}$outside -max 20 [get_ports {flag_lo flag_hi}]
# A flag may change right at the edge, so hold counts from zero.
set_input_delay {*}$outside -min 0 [get_ports {flag_lo flag_hi}]

# The tester drives start on its falling edge, half a period after the rising one.
set_input_delay {*}$outside -max 100 [get_ports start]
# Hold is checked as if start could change right at the rising edge.
set_input_delay {*}$outside -min 0 [get_ports start]

# The load switches and preamplifier enables only have to settle inside the cycle, and the
# judged flags come 16 clocks after a step, so half a period is ample.
set_output_delay {*}$outside -max 100 [get_ports {test_en tl[*]}]
# The analog side samples none of them, so they may change right after the edge.
set_output_delay {*}$outside -min 0 [get_ports {test_en tl[*]}]

# The output pad, the board and the tester's strobe take up to half the period.
set_output_delay {*}$outside -max 100 [get_ports {done pass}]
# The tester strobes away from the rising edge, so any change after it is safe.
set_output_delay {*}$outside -min 0 [get_ports {done pass}]

# rst_n is asynchronous, so it is bounded from the port and not timed against clk. That is safe
# because a release with start low leaves every register's next state at its reset value, except
# the first stage of en's synchroniser, where a late release only delays en by a clock.
set_max_delay -ignore_clock_latency 10 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# en comes from the power controller with no relation to clk and reaches only the first flop of
# its synchroniser, so it is bounded from the port in the same way instead of timed against clk.
# The bound keeps that flop near the pin, and its output gets nearly a whole period to resolve
# before the second flop samples it.
set_max_delay -ignore_clock_latency 10 -from [get_ports en]
set_false_path -hold -from [get_ports en]
