# ============================================================================
# config.mk
# cal_fsm through the OpenROAD flow on sky130hd
# ============================================================================

export DESIGN_NAME        = cal_fsm
export DESIGN_NICKNAME    = cal_fsm
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/cal_fsm.sv
export VERILOG_INCLUDE_DIRS = $(DESIGN_DIR)/../rtl
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(DESIGN_DIR)/cal_fsm.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# The slow corner lies below the readout's supply range (1.7 to 1.95 V) and
# the fast one at its top. The kit's cells are slower cold than hot at 1.6 V
# and faster cold than hot at 1.95 V, so both corners are taken at -40 C.
KIT_LIB                   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan and repair
# ----------------------------------------------------------------------------

export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.55
export HOLD_SLACK_MARGIN  = 0.1

# Timing is repaired after the tree by the flow's own hook, with the SDC read
# again so that the port budgets follow the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(DESIGN_DIR)/post_cts.tcl
export CAL_FSM_SDC        = $(SDC_FILE)

# Tie cells are padded before each legalisation that can move them
export PRE_RESIZE_TCL                   = $(DESIGN_DIR)/padding.tcl
export PRE_DETAIL_PLACE_TCL             = $(DESIGN_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(DESIGN_DIR)/padding.tcl
export PRE_CTS_TCL                      = $(DESIGN_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(DESIGN_DIR)/padding.tcl
