current_design thz_control

# CLOCK
# 1 MHz bench clock with 1 ns edges. The setup uncertainty covers the bench
# clock's jitter.
set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_transition 1.0 [get_clocks clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# PORTS
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# The outputs drive the analog switches and, for ready, a reader clocked by
# the same bench clock, which is given a fifth of the period.
set_output_delay -clock clk -max [expr 0.2 * $clk_period] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# pd is asynchronous and the two-flop synchroniser resolves its release, so
# it keeps a bound of half a period to every register and output but no
# hold or removal check. Its zero input delay only ties it to clk, so that
# no endpoint is left unconstrained.
set_input_delay -clock clk 0.0 [get_ports pd]
set_max_delay [expr 0.5 * $clk_period] -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]
