source /opt/signoff/sdc.tcl
current_design monoloop_ctrl

# CLOCKS
# The loop clock is at most 20.3 MHz (49 ns), so 30 ns leaves margin.
create_clock -name clk -period 30 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# clk_out is forwarded through the ICG to the analog phase generator, and no
# data in this block is checked against it.
create_generated_clock -name clk_out -source [get_ports clk] -divide_by 1 [get_ports clk_out]

# PORT ELECTRICAL
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ASYNCHRONOUS INPUTS
# en passes two-flop synchronisers, and en, en_late and por_n clear registers
# asynchronously, so all three keep only a bound on their delay into the registers
# and no hold or removal check.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside 0 [get_ports {en en_late por_n}]
set_max_delay 10 -ignore_clock_latency -from [get_ports {en en_late por_n}]
set_false_path -hold -from [get_ports {en en_late por_n}]

# OUTPUTS
# run and ready go to the analog loop, which samples neither on clk.
set_output_delay {*}$outside -max 2 [get_ports {run ready}]
set_output_delay {*}$outside -min 0 [get_ports {run ready}]
