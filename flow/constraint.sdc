# Margin search constraints

current_design margin_search

# 200 MHz search clock
create_clock -name clk -period 5.0 [get_ports clk]

# DOUT changes at LAT, before the CLK fall, so 2.5 to 5.0 ns after the clk rise, and is
# sampled after the idle cycles that follow the read
set_input_delay -clock clk -max 5.0 [get_ports dout]
set_input_delay -clock clk -min 2.5 [get_ports dout]
set_multicycle_path -setup 2 -from [get_ports dout]
set_multicycle_path -hold 1 -from [get_ports dout]

set_input_delay -clock clk 1.0 [get_ports start]

# outputs settle 1.0 ns before the next CLK rise, 2.5 ns after the clk rise, and hold
# 0.3 ns past the clk rise, while the column ends its access
set_output_delay -clock clk -max 3.5 [all_outputs]
set_output_delay -clock clk -min -0.3 [all_outputs]

# rst_n only clears the reset synchronizer, whose release is timed on clk
set_false_path -from [get_ports rst_n]

# repair against the same 5% derate that the final slack is taken with
set_timing_derate -early 0.95
set_timing_derate -late 1.05
