current_design trng_ctrl

set clock_period 100.0
create_clock -name clk -period $clock_period [get_ports clk]

# Comparator decides within 20 ns of the rising edge, and the logic takes RAW on the falling one
set_input_delay 20.0 -clock clk [get_ports raw]
set_input_delay 20.0 -clock clk [get_ports {en rst_n}]
set_output_delay 20.0 -clock clk [all_outputs]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [all_inputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
