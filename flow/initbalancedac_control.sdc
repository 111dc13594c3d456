# InitBalanceDAC control constraints

current_design initbalancedac_control

# Clock
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set data_inputs [get_ports {code[*] sink_on src_on cmp}]
set reset_inputs [get_ports {rst_n supply_ok}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [concat $data_inputs $reset_inputs]
set_load 0.01 [all_outputs]

# Data inputs and outputs
set_input_delay -clock clk -max 10 $data_inputs
set_input_delay -clock clk -min 0 $data_inputs
set_output_delay -clock clk -max 10 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# After done the pulse pins gate the code onto the enables without a register, so the pulse
# edges follow the pins. Bound that path on its own instead of by the clock.
set_max_delay 40 -from [get_ports {code[*] sink_on src_on}] -to [get_ports {sink_en[*] src_en[*]}]

# The reset inputs are asynchronous and reach only the clears. Bound their release and drop the
# removal check. The zero input delay only keeps check_setup from listing them as unconstrained.
set_input_delay -clock clk 0 $reset_inputs
set_max_delay 50 -ignore_clock_latency -from $reset_inputs
set_false_path -hold -from $reset_inputs
