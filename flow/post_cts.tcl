# ----------------------------------------------------------------------------
# post_cts.tcl : port budgets and timing repair on the built tree
# ----------------------------------------------------------------------------

# The SDC is read again once the tree exists, so that the port delays count
# from the mean clock arrival at the registers. The flow has unset SDC_FILE
# by this stage, hence the path under a name of the design's own.
set ::clock_tree_built 1
source $::env(WAKE_SEQ_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
