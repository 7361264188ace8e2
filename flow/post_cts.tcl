# ----------------------------------------------------------------------------
# post_cts.tcl : output budgets on the built tree, then repair
# ----------------------------------------------------------------------------

# The stock flow keeps the constraints written before the tree, whose port
# budgets still count from the ideal clock, so they are read again here.
set ::clock_tree_built 1
read_sdc $::env(LIEDA_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
