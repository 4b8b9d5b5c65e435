# ============================================================================
# post_cts.tcl
# Timing repair after the clock tree
# ============================================================================

# SDC_FILE is no longer set at this stage, so the path comes as CAL_FSM_SDC.
set ::clock_tree_built 1
source $::env(CAL_FSM_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
