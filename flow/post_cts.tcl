# -----------------------------------------------------------------------------
# post_cts.tcl : port budgets and timing repair after the tree
# -----------------------------------------------------------------------------

# SDC_FILE is no longer set at this stage, so the SDC comes under its own name.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
