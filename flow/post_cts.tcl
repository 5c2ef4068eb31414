# ----------------------------------------------------------------------------
# post_cts.tcl  timing repair on the built clock tree
# ----------------------------------------------------------------------------

set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
