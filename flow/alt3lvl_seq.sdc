# ----------------------------------------------------------------------------
# alt3lvl_seq.sdc  sequencer constraints, clock and analog events
# ----------------------------------------------------------------------------

# Clocks
# CLK is 1 MHz and both edges are used, so each bank has half a period. Each
# analog event that clocks a flop is a clock of its own. Their periods only
# give the timer an edge to count from (at most one event of each kind per
# pulse), and every path between them and CLK is bounded below. The sensor's
# sign is given its shortest high time, 2 ns, because the flop on its falling
# edge samples the flop on its rising edge.
set clk_period   1000.0
set event_period 1000.0
set sign_high    2.0

create_clock -name clk      -period $clk_period   [get_ports clk]
create_clock -name ton_done -period $event_period [get_ports ton_done]
create_clock -name il_pos   -period $event_period -waveform [list 0 $sign_high] [get_ports il_pos]
create_clock -name zero     -period $event_period [get_ports zero]

# REGLOW is also data into the next-state logic and fc_strobe, so its clock
# is placed on the one flop that its rising edge clocks. A clock on the port
# would run through that logic and get a tree on every data net.
create_clock -name reg_low -period $event_period [get_pins {reg_rose$_DFF_PN0_/CLK}]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Boundary
# Every port is driven by, or drives, a kit buf_2 at the analog side.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.0025 [all_outputs]

# Comparator answers
# fccomp's strobe opens within regcomp's decision time after the edge that
# opens a decision, and fccomp answers 262 ns to 345 ns later. Its answers are
# sampled at the next edge and hold until its next strobe.
set answer_max 400.0
set answer_min 262.0
set answers [get_ports {fc_high vbat_good}]

set_input_delay -clock clk -max $answer_max $answers
set_input_delay -clock clk -min $answer_min $answers
set_input_delay -clock clk -clock_fall -max $answer_max $answers -add_delay
set_input_delay -clock clk -clock_fall -min $answer_min $answers -add_delay

# Event crossings
# The bound comes from the analog timing. The longest on-time is 395 ns
# (760 ns V at 2.5 V, 30 % long) and the sensor leaves the on-time level
# within 16 ns at the slow corner, so ton_done and the first il_pos reach the
# sequencer at least 80 ns before the edge that ends the on-time's half
# period. That edge must see the sign, or it ends the zero state as one with
# no positive current. REGLOW rises within regcomp's decision, about 490 ns
# before the edge that closes it. ZERO and the falling sign may come at any
# time, and an edge that misses one ends the pulse half a period later. A
# bound of 10 ns on each event's path, from the event flop's clock pin
# through the next-state logic to a bank's setup, keeps a factor of eight on
# the 80 ns. The co-simulated converter gives the same path the 1 ns of its
# adc_bridge, so the flow prints the longest path at each corner beside the
# slack. Hold is not checked across these crossings, because the events are
# asynchronous to CLK.
set event_bound 10.0
set events [get_clocks {ton_done il_pos zero reg_low}]

set_max_delay $event_bound -ignore_clock_latency -from $events -to [get_clocks clk]
set_false_path -hold -from $events -to [get_clocks clk]

# The banks clear the event flops when a pulse or a decision ends, and the
# next event of the kind comes half a period later at the earliest.
set_max_delay $event_bound -ignore_clock_latency -from [get_clocks clk] -to $events
set_false_path -hold -from [get_clocks clk] -to $events

# Commands
# The same bound holds from every clock to the commands. An on-time end
# delayed by 10 ns lengthens a 230 ns on-time by 4 %, inside the spread the
# pulse budget allows, and the zero-current turn-off of M2 is made by the
# sensor in the drivers, not through these commands.
set_max_delay $event_bound -from [all_clocks] -to [all_outputs]
set_false_path -hold -to [all_outputs]

# REGLOW as data, with the same bound to the banks and the commands
set_max_delay $event_bound -from [get_ports reg_low]
set_false_path -hold -from [get_ports reg_low]

# Reset
# RESETN comes from the system's power-on reset, asynchronous to CLK.
set_max_delay $event_bound -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
