# BENTIS sequencer constraints

current_design bentis_seq

# master clock, 100 MHz
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# derate early and late paths by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load at the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n_async en q}]
set_load 0.02 [all_outputs]

# q is launched by the divider just after the falling edge
# 2 ns is the budget for the clock generator's delay from clk to q, wiring
# included. The sequencer reads q on the next rising edge.
set_input_delay -clock clk -clock_fall -max 2.0 [get_ports q]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports q]

# asynchronous inputs, each caught by a two-stage synchroniser
# A bound keeps their wiring short, and hold is not checked, because their
# edges come at any time.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {rst_n_async en}]
set_false_path -hold -from [get_ports {rst_n_async en}]

# outputs to the clock generator, the bias and the SARs
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
