# CLOCK
create_clock -name clk -period 5.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ELECTRICAL
set_max_fanout 8 [current_design]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# Each enable drives a level shifter, whose 40 um x 0.6 um thick-oxide gate and
# 1 um / 2 um inverter come to about 120 fF before the route.
set_load 0.15 [get_ports {en_*}]
set_load 0.01 [get_ports busy]

# ASYNCHRONOUS INPUTS
# mode is sampled by a two-flop synchroniser, and rst_n is released with no
# relation to clk (on the first edge after release only first-stage flops can
# change). Neither has an edge to be timed against, so each keeps a bound on
# its spread to the registers and no hold or removal check. The input delay
# only gives the bound a start, so that every endpoint counts as constrained.
set_input_delay 0.0 -clock clk [get_ports {mode[0] mode[1] rst_n}]
set_max_delay 2.0 -ignore_clock_latency -from [get_ports {mode[0] mode[1] rst_n}]
set_false_path -hold -from [get_ports {mode[0] mode[1] rst_n}]

# OUTPUTS
# The enables are sampled by nothing, so the budget only keeps the seven edges
# of one clock close together; 1 ns of the period is left for the routes.
set_output_delay -max 1.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
