# ============================================================================
# cal_fsm.sdc
# Clock, port budgets and derates of cal_fsm
# ============================================================================

current_design cal_fsm
source /opt/signoff/sdc.tcl

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

set period 1000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# ----------------------------------------------------------------------------
# Drivers, loads and derates
# ----------------------------------------------------------------------------

set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 $outputs
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Port budgets
# ----------------------------------------------------------------------------

# cmp comes from the comparator, which is strobed by latch on the falling
# edge, so its budget counts from that edge and leaves half a period.
set outside  [at_mean_arrival clk]
set sequence [get_ports {cal_start gain_start meas_start code_load code_in[*]}]
set_input_delay  {*}$outside -max [expr {0.2 * $period}] $sequence
set_input_delay  {*}$outside -min 0.0 $sequence
set_input_delay  {*}$outside -clock_fall -max [expr {0.2 * $period}] [get_ports cmp]
set_input_delay  {*}$outside -clock_fall -min 0.0 [get_ports cmp]
set_output_delay {*}$outside -max [expr {0.2 * $period}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# ----------------------------------------------------------------------------
# Asynchronous reset
# ----------------------------------------------------------------------------

# rst_n clears both synchroniser registers at once, and through the second
# one every other register, and is released through the two. The first
# register's release is therefore asynchronous by design, and rst_n is held
# only to a bound on its delay to the two registers, with no hold or removal
# check. Its input delay of zero keeps every input constrained and leaves the
# whole bound to the block.
set_input_delay {*}$outside -max 0.0 [get_ports rst_n]
set_input_delay {*}$outside -min 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency -from [get_ports rst_n] [expr {0.02 * $period}]
set_false_path -hold -from [get_ports rst_n]
