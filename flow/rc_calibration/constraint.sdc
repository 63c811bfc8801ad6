# ============================================================================
# constraint.sdc  Calibration logic at 50 MHz
# ============================================================================
source /opt/signoff/sdc.tcl

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# Derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ----------------------------------------------------------------------------
# Port budgets
# ----------------------------------------------------------------------------
# The budgets count from the mean clock arrival at the registers once the
# tree is built, and from the ideal edge before it. rst_n is asserted
# asynchronously but released by the chip's reset synchronizer on clk, so
# it keeps an input delay and its recovery and removal checks.
set sequenced [get_ports {cal_req cal_apply rst_n}]
set outside   [at_mean_arrival clk]

set_input_delay  {*}$outside -max 4.0 $sequenced
set_input_delay  {*}$outside -min 0.0 $sequenced
set_output_delay {*}$outside -max 4.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# ----------------------------------------------------------------------------
# Comparator input
# ----------------------------------------------------------------------------
# rc_fast is asynchronous to clk and enters the two-flop synchronizer. Its
# wire to the first stage is bounded to half a period instead of cut, so
# the sample still falls in the cycle that the charge count assumes.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rc_fast]

# No hold relation exists for an asynchronous input.
set_false_path -hold -from [get_ports rc_fast]
