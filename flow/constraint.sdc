# Sequencer constraints, 1 MHz

source /opt/signoff/sdc.tcl

set clk_period 1000
set io_budget 200

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set data_inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Port budgets count from the mean clock arrival at the registers. rst_n is released on the
# same clock as the other inputs, so it gets the same budget and its recovery is timed.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max $io_budget $data_inputs
set_input_delay {*}$outside -min 0 $data_inputs
set_output_delay {*}$outside -max $io_budget [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
