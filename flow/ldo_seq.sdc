# ldo_seq constraints

# Clock
set period 100.0
create_clock -name clk -period $period [get_ports CLK]
# No clock tree: the ICG drives every flop, so hold sees little skew
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.02 [all_outputs]

# EN and RST_N are asynchronous. Bound their delay to the ICG and the
# synchroniser instead of timing them against CLK, and check no hold on them.
set async_inputs [get_ports {EN RST_N}]
set_input_delay 0.0 -clock clk $async_inputs
set_max_delay 20.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# Outputs to the analog blocks, which sample nothing, so no hold check on them
set_output_delay -max 0.0 -clock clk [all_outputs]
set_false_path -hold -to [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
