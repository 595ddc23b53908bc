# VIRTUAL CLOCK
# The decode has no clock, so a 4 ns virtual clock with 1 ns outside on each side
# leaves 2 ns from en and band to the outputs.
create_clock -name vclk -period 4.0
set_clock_uncertainty -setup 0.1 [get_clocks vclk]

# PORTS
set_input_delay -clock vclk -max 1.0 [all_inputs]
set_input_delay -clock vclk -min 0.0 [all_inputs]
set_output_delay -clock vclk -max 1.0 [all_outputs]
set_output_delay -clock vclk -min 0.0 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.1 [all_outputs] ;# switch gates in the core

# DERATES
set_timing_derate -late 1.05
set_timing_derate -early 0.95
