current_design cutring_ctrl

# CLOCK
create_clock -name clk -period 25.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# OUTPUTS
set_output_delay -max 5.0 -clock clk [get_ports {en ready}]
set_output_delay -min 0.0 -clock clk [get_ports {en ready}]

# ASYNCHRONOUS INPUTS
# tx_on and rst_n change at any time and each lands on its own two-flop synchroniser,
# so only their wire is bounded, to half a period, and they get no hold check.
# The zero input delay gives them a launch clock, without which OpenSTA lists the
# synchroniser input as an unconstrained endpoint.
set_input_delay 0.0 -clock clk [get_ports {tx_on rst_n}]
set_max_delay 12.5 -ignore_clock_latency -from [get_ports {tx_on rst_n}]
set_false_path -hold -from [get_ports {tx_on rst_n}]
