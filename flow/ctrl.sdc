current_design snostep_ctrl

# ATT, DIR and EN are static pins, so no clock reaches this block. A virtual clock with zero input
# and output delays gives every path from a pin to a driver input a 2 ns budget, a third of the
# 6 ns time constant of a switch gate behind its bias resistor, so that a new code reaches the
# drivers well before the switches move.
create_clock -name budget -period 2.0
set_input_delay 0 -clock budget [all_inputs]
set_output_delay 0 -clock budget [all_outputs]

# beamformer logic at the pins, the first inverters of the drivers at the outputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
