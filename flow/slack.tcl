# ============================================================================
# slack.tcl
# Worst slack of the routed cal_fsm at one corner
# ============================================================================

# Only the corner's own Liberty is loaded, so no clock latency is taken from
# another corner. The parasitics are the flow's one extraction.
read_liberty $::env(FLOW_LIBERTY)
read_db      $::env(FLOW_ODB)
read_spef    $::env(FLOW_SPEF)

set ::clock_tree_built 1
source $::env(FLOW_SDC)

puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
