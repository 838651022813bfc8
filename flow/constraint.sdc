current_design cal_ctrl

set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 percent on cells and nets, early and late, so that the flow repairs what the bench times.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs from the analog side and the bench, driven by a modest buffer.
# rst_n (asynchronous, synchronised inside), cal_start (synchronised), start_code (quasi-static) get
# 20 percent of the period. cmp settles after the latch strobe, which rises on the falling edge (25 ns),
# plus the comparator's regeneration: 30 ns leaves the rest of the period to the registers.
set slow_inputs [get_ports {rst_n cal_start start_code[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] $slow_inputs
set_input_delay -clock clk -min 0.0 $slow_inputs
set_input_delay -clock clk -max 30.0 [get_ports cmp]
set_input_delay -clock clk -min 0.0 [get_ports cmp]

# Outputs to the analog switches and the latch: 20 percent of the period, 10 fF of wire and gate each.
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.010 [all_outputs]
