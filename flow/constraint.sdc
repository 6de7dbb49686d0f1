current_design pga_seq

create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# pd leaves a register of the chip's control logic on the same clock
set_input_delay -max 4.0 -clock clk [get_ports pd]
set_input_delay -min 0.3 -clock clk [get_ports pd]

# fast drives a level shifter and its wire
set_output_delay -max 4.0 -clock clk [get_ports fast]
set_output_delay -min 0.0 -clock clk [get_ports fast]
set_load 0.01 [get_ports fast]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
