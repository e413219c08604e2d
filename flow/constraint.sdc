current_design ankercharge_ctrl

# CLOCK
create_clock -name clk -period 200 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# PORT DELAYS
# Before the tree this is -clock clk. After it, the delays count from the register nearest the
# mean clock arrival, as sign-off counts them.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set inputs [get_ports {rst_n en d}]
set_input_delay {*}$outside -max 40 $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max 40 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
