# ----------------------------------------------------------------------------
# corner.tcl  routed sequencer timed at one library corner
# ----------------------------------------------------------------------------

read_db $::env(SEQ_RESULTS)/6_final.odb
read_liberty $::env(SEQ_LIB)
set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC)
read_spef $::env(SEQ_RESULTS)/6_final.spef

# Unconstrained endpoints
check_setup -verbose

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded

# The clock gates' latches borrow up to the edge that closes them, and a path
# that borrows shows a slack of 0. Its margin is the clock gating check at the
# gate that follows, so setup is taken over the other endpoints.
set setup 1.0e30
foreach path [find_timing_paths -path_delay max -group_path_count 100000 -endpoint_path_count 1] {
  if {![$path is_latch_check]} {
    set setup [expr {min($setup, [$path slack])}]
  }
}
set hold [sta::worst_slack_cmd min]
puts [format "corner setup_ns = %.4f" [sta::time_sta_ui $setup]]
puts [format "corner hold_ns = %.4f" [sta::time_sta_ui $hold]]

# Longest event path into the banks, setup included, against its bound
set event_slack 1.0e30
foreach path [find_timing_paths -from [get_clocks {ton_done il_pos zero reg_low}] -to [get_clocks clk] -path_delay max] {
  set event_slack [expr {min($event_slack, [$path slack])}]
}
puts [format "corner event_ns = %.4f" [expr {$event_bound - [sta::time_sta_ui $event_slack]}]]

# Power at this corner with the flow's default activity
report_power
