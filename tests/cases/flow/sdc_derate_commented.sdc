# Sequencer constraints at 10 MHz

create_clock -name clk -period 100.0 [get_ports clk]

# Give the ports a fifth of the period outside the block
set inputs [all_inputs -no_clocks]
set_input_delay -clock clk -max 20.0 $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max 20.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Set port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 [all_outputs]

# Derate lines left commented out
# set_timing_derate -early 0.95
# set_timing_derate -late 1.05
