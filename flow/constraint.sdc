# Controller timing constraints
current_design phase_ctrl

# Tester or array clock, 200 MHz
set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_input_transition 0.1 [get_ports clk]

# Inputs from the array's register, a fifth of the period in, launched on the same edge
set data_inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay -max [expr 0.2 * $clk_period] -clock clk $data_inputs
set_input_delay -min 0.25 -clock clk $data_inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $data_inputs

# Outputs to the DAC switch drive, a fifth of the period for wiring and set-up
set_output_delay -max [expr 0.2 * $clk_period] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_load 0.02 [all_outputs]

# 5 % derate at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05
