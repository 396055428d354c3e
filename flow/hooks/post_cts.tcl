# ------------------------------------------------------------------
# post_cts.tcl : port budgets on the built tree, then repair
# ------------------------------------------------------------------

# The flow has dropped SDC_FILE by this stage, so the path comes under a name of its own.
set ::clock_tree_built 1
source $::env(BQ_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
