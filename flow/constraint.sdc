# limqa_cal at 10 MHz, with budgets against the built clock tree
source /opt/signoff/sdc.tcl

set period 100.0
set io_max [expr {0.2 * $period}]
set io_min 1.0
set sync_max 10.0

# clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ports
set outside [at_mean_arrival clk]
set clocked_inputs [get_ports {rst_n start mode track cap_in[*]}]
set_input_delay {*}$outside -max $io_max $clocked_inputs
set_input_delay {*}$outside -min $io_min $clocked_inputs
set_output_delay {*}$outside -max $io_max [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# We take rst_n as released on clk by the microcontroller's reset
# synchroniser, so its recovery and removal are timed like a clocked input.

# det comes from the detector's comparator with no relation to clk and
# lands on a two-flop synchroniser. Its wire is bounded to a tenth of the
# period, and hold is not checked.
set_input_delay {*}$outside 0.0 [get_ports det]
set_max_delay $sync_max -ignore_clock_latency -from [get_ports det]
set_false_path -hold -from [get_ports det]
