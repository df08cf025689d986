# Sequencer timing

set period 50.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# Budget the ports at a fifth of the period
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay -clock clk -max 10.0 $inputs
set_input_delay -clock clk -min 1.0 $inputs
set_output_delay -clock clk -max 10.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_load 0.01 [all_outputs]

# Derate cells and nets by 5 % early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
