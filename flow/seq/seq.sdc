# Sequencer constraints
current_design seq

set period 10.0

# clock and its uncertainty
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

# pins driven and loaded as inside the macro
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.02 $outputs

# inputs arrive between 0.1 and 2.0 ns after the rise
set_input_delay -clock clk -max 2.0 $inputs
set_input_delay -clock clk -min 0.1 $inputs

# ACC falls from the fall flop, the other outputs from rise flops. Each output is bounded
# from the edge that launches it, with no output delay, so that ACC's fall gets the same
# 2 ns as every rise.
set_max_delay 2.0 -from [get_clocks clk] -to $outputs
set_min_delay 0.0 -from [get_clocks clk] -to $outputs

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
