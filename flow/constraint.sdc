# The sequencer's constraints: the tester's 10 MHz clock, the window comparator's edges as clocks of
# their toggle flops, the tester's port timing and a 5 % derate. Times in ns, loads in pF (the
# Liberty's units). The flow reads this file from synthesis on; flow/post_cts.tcl reads it again once
# the clock tree is built, and flow/slack.tcl for each corner's figure.

set clk_period 100.0

# The tester's clock.
create_clock -name clk -period $clk_period [get_ports clk]

# HI and LO clock one toggle flop each, at any time: a comparator's edge is an event, not a clock of
# any period. They are given the tester's 100 ns so that each toggle's own loop is timed.
create_clock -name hi -period $clk_period [get_ports hi]
create_clock -name lo -period $clk_period [get_ports lo]
# The toggles reach clk's domain through the three-flop synchronisers sync_hi and sync_lo. reset_n
# crosses the other way, to the toggles' resets: a toggle that resolves either way at its release
# is absorbed by the settle wait, in which no exit is counted. So the three clocks are asynchronous.
set_clock_groups -name comparator_edges -asynchronous -group {clk} -group {hi} -group {lo}

# Once the tree is built, every clock is timed through it.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# The tester's ports: driven through a pad's input buffer, loading a pad's output buffer.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# LIMIT is set by the tester well before TM rises and does not change during a test; it is still
# timed as a port of clk with 30 % of the period on each side: valid from 30 ns after the edge and
# held at least 2 ns after it.
set_input_delay -clock clk -max [expr {0.3 * $clk_period}] [get_ports {limit[*]}]
set_input_delay -clock clk -min 2.0 [get_ports {limit[*]}]

# The tester strobes FIRE, DONE, PASS and COUNT 30 ns before the next edge and needs nothing held.
set_output_delay -clock clk -max [expr {0.3 * $clk_period}] [get_ports {fire done pass count[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {fire done pass count[*]}]

# TM and VOUT_OK assert resets at once, with no clock (the monitor runs from VIN), and their
# release is taken into clk's domain by two-flop reset synchronisers (TM's own, and the sequence's,
# which VOUT_OK resets only until FIRE), whose first flops may go metastable: no recovery or removal
# check of clk binds them. After FIRE, VOUT_OK low resets the trip flop ok_n, whose release changes
# nothing (its D is its own Q once FIRE has risen). They keep a bound instead, 10 ns from either pin
# to the resets they reach, and no hold check.
set_input_delay -clock clk 0.0 [get_ports {tm vout_ok}]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {tm vout_ok}]
set_false_path -hold -from [get_ports {tm vout_ok}]

# 5 % on every cell and net delay, early and late.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
