# Sequencer constraints

# Clock
create_clock -name seq_clk -period 15.625 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks seq_clk]
set_clock_uncertainty -hold 0.05 [get_clocks seq_clk]

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# pd from a microcontroller pin
# The pin leaves a register on the same clock as seq_clk, so a third of the
# period covers its clock-to-output and the wire.
set_input_delay -clock seq_clk -max 5.0 [get_ports pd]
set_input_delay -clock seq_clk -min 1.0 [get_ports pd]

# Enables and ready
set_output_delay -clock seq_clk -max 3.0 [all_outputs]
set_output_delay -clock seq_clk -min 0.0 [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
