# Times in ps, capacitances in fF
source /opt/signoff/sdc.tcl

# CLOCKS
create_clock -name ref_clk -period 3200 [get_ports ref_clk]

# The divided ring clock is 312.5 MHz in lock. While the loop is open the highest band at the fast corner reaches
# about 5.6 GHz at the top of the control window, and N = 10 divides that to about 560 MHz.
create_clock -name fb_clk -period 1750 [get_ports fb_clk]

# The same allowance holds setup and hold, because the flow times neither crosstalk nor an extracted layout
set_clock_uncertainty 20 [all_clocks]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 5 [all_outputs]

# PORT BUDGETS
set reference [at_mean_arrival ref_clk]
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay {*}$reference -max 1000 $register_inputs
set_input_delay {*}$reference -min 0 $register_inputs

# The comparator decides on the rising edge of ref_clk and its output settles within half a cycle.
set_input_delay {*}$reference -max 1600 [get_ports cmp_out]
set_input_delay {*}$reference -min 0 [get_ports cmp_out]

set_output_delay {*}$reference -max 1000 [all_outputs]
set_output_delay {*}$reference -min 0 [all_outputs]

# CROSSINGS
# The feedback count crosses to the falling edge of ref_clk in Gray code, one bit moving per fb_clk edge. Its bits
# must reach the capture registers within one fb_clk period of each other. Half a ref_clk period is shorter than
# the fastest fb_clk period, so it bounds the crossing, which has no hold check. The same bound covers the
# watchdog's alarm on its way to a two-flop synchroniser, to locked and to the STATUS read.
set_max_delay -ignore_clock_latency 1600 -from [get_clocks fb_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks fb_clk] -to [get_clocks ref_clk]

# The reference toggle and the watchdog's arming cross to two-flop synchronisers on the falling edge of fb_clk,
# which in lock lies half a period from the toggle's change. A quarter of a ref_clk period keeps the change well
# clear of that sample.
set_max_delay -ignore_clock_latency 800 -from [get_clocks ref_clk] -to [get_clocks fb_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fb_clk]

# rst_n clears the reset synchroniser, the register block, the feedback counter and the watchdog's fb_clk registers
# at any time, so its delay is bounded and has no hold check.
set_max_delay -ignore_clock_latency 1000 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
