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

# Setup and hold include the recovery and removal checks of the registers
# that the synchroniser releases, and setup the bound on rst_n.
puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"

# Worst slack of some paths, or none when no path is timed
proc worst {args} {
  set ends [find_timing_paths {*}$args]
  if {![llength $ends]} { return "none" }
  return [format %.4f [get_property [lindex $ends 0] slack]]
}

puts "recovery_slack_ns = [worst -path_group asynchronous -path_delay max]"
puts "removal_slack_ns = [worst -path_group asynchronous -path_delay min]"
puts "reset_bound_slack_ns = [worst -from [get_ports rst_n] -path_delay max]"
