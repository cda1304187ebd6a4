# Margin search constraints

current_design margin_search

# 200 MHz search clock
create_clock -name clk -period 5.0 [get_ports clk]

# DOUT changes at LAT, 3.5 to 4.5 ns after the clk rise, and is sampled one idle cycle later
set_input_delay -clock clk -max 4.5 [get_ports dout]
set_input_delay -clock clk -min 3.5 [get_ports dout]
set_multicycle_path -setup 2 -from [get_ports dout]
set_multicycle_path -hold 1 -from [get_ports dout]

set_input_delay -clock clk 1.0 [get_ports start]

# outputs settle 1.0 ns before the next CLK rise, 2.5 ns after the clk rise
set_output_delay -clock clk -max 3.5 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# rst_n is released with start low, when every register's input equals its reset value,
# so its release has no recovery or removal hazard and is not timed
set_false_path -from [get_ports rst_n]
