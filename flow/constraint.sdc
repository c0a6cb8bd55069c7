current_design controller

set clk_period 125.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# outputs, a fifth of the period outside
set io_delay [expr {$clk_period * 0.2}]
set_output_delay -max $io_delay -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# Comparator, mode and reset inputs are asynchronous, each into a synchroniser. Their
# wires keep a bound, and hold and removal do not apply. The synchronised reset is timed
# from clk to every flop, the gated clocks included.
set async_inputs [get_ports {up dn mode6 rst_n}]
set_input_delay 0 -clock clk $async_inputs
set_max_delay 10 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
