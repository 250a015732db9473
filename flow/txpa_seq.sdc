# Sequencer timing constraints

create_clock -name ref_clk -period 20 [get_ports ref_clk]
set_clock_uncertainty 0.2 [get_clocks ref_clk]

# Time every path 5% slow late and 5% fast early
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Launch mode on ref_clk outside the macro
set_input_delay -max 5 -clock ref_clk [all_inputs -no_clocks]
set_input_delay -min 1 -clock ref_clk [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]

# Release pd without timing
# pd is asynchronous. Its release only lets the first synchroniser stage
# sample a new value, and every other flop leaves reset with its reset value
# at its input, so neither the clear nor the release needs a timed path.
set_false_path -from [get_ports pd]

# Load the outputs with the divider and the muxes
set_output_delay -max 5 -clock ref_clk [all_outputs]
set_output_delay -min 0 -clock ref_clk [all_outputs]
set_load 0.02 [all_outputs]
