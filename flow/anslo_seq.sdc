# Sequencer constraints

# Run the 32 MHz clock
create_clock -name clk -period 31.25 [get_ports clk]

# Derate cells and wires by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive the inputs and load the outputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.05 [all_outputs]

# Bound the asynchronous inputs and outputs
# pd and rst_n only clear the flops and the gate, and en, clamp and ready drive the
# unclocked bias, so these paths get a delay bound and no hold check.
set_max_delay 10 -ignore_clock_latency -from [get_ports {pd rst_n}]
set_max_delay 10 -ignore_clock_latency -to [all_outputs]
set_false_path -hold -from [get_ports {pd rst_n}]
set_false_path -hold -to [all_outputs]
