current_design trsw_cal

set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

set asynchronous_inputs [get_ports {rst_n ctrl decide valid pulse}]
set_input_delay 0.0 -clock clk $asynchronous_inputs

# every asynchronous input enters through a two-register synchroniser or resets one, so
# only the wire into the first stage is bounded and hold is not checked
set_max_delay 10.0 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

set_output_delay -max [expr {0.2 * $period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
