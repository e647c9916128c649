# ---------------------------------------------------------------- constraint.sdc
# Timing constraints of the control logic
# ----------------------------------------------------------------

# Port budgets count from the clock's mean arrival at the registers once
# ::clock_tree_built is set, so the file is read again after the tree.
source /opt/signoff/sdc.tcl

set clk_period 125.0
set io_budget  [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# on-chip variation, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# a buffer drives each input; each output drives a 10 fF load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set outside [at_mean_arrival clk]

# start and sel come from the user's logic on clk; rst_n is asserted at any time
# but released on clk (the block has no reset synchroniser), so it takes the same
# budget and its recovery and removal checks are timed
set_input_delay {*}$outside -max $io_budget [get_ports {start sel[*] rst_n}]
set_input_delay {*}$outside -min 0.0 [get_ports {start sel[*] rst_n}]

# every output leaves a register
set_output_delay {*}$outside -max $io_budget [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# cmp, the comparator's output, is asynchronous and feeds only the first flop of
# the two-flop synchroniser: its hold check is false, and its setup check is replaced
# by a 5 ns bound on the wire to that flop, clock latency aside, so that the trip
# reaches the synchroniser after a short and known delay (a full false path would
# let the placer and router stretch it without limit)
set_input_delay 0.0 -clock clk [get_ports cmp]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports cmp]
set_false_path -hold -from [get_ports cmp]
