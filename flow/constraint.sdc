# ---------------------------------------------------------------------------
# constraint.sdc    timing of range_ctrl at its fastest clock
# ---------------------------------------------------------------------------

current_design range_ctrl

# fastest CLK, 50 MHz
set clk_period 20.0

create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# 5 % derate at every corner
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# RANGE_SEL, RST_N and BIAS_OK are asynchronous levels. Each goes first to
# a two flip-flop synchroniser, and the resets are asserted asynchronously,
# so no path from them has a clock to be timed against.
set_false_path -from [get_ports {RANGE_SEL RST_N BIAS_OK}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {RANGE_SEL RST_N BIAS_OK}]

# RANGE drives the level shifter, READY a register of the consumer on CLK
set_output_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {RANGE READY}]
set_load 0.02 [get_ports {RANGE READY}]
