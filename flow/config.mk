# ----------------------------------------------------------------------------
# config.mk  ORFS configuration of test_control on sky130hd
# ----------------------------------------------------------------------------

FLOW_DIR     := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)
CELL_LIBRARY  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME        = test_control
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/test_control.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# SDC_FILE is cleared before the clock tree step, so the hook reads this one.
export TEST_CONTROL_SDC   = $(FLOW_DIR)/constraint.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(CELL_LIBRARY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(CELL_LIBRARY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.15

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

# A fixed die, of which the 157 cells after synthesis (43 flip-flops) fill
# about a fifth.
export DIE_AREA      = 0 0 120 120
export CORE_AREA     = 10 10 110 110
export PLACE_DENSITY = 0.55

# buffer_ports otherwise picks clkdlybuf4s15_1, a delay cell, by its area.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# ----------------------------------------------------------------------------
# Hooks
# ----------------------------------------------------------------------------

export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL          = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl

# Timing is repaired once the tree is built, with the SDC read again so
# that the clock is propagated, as sign-off reads it.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

export OR_SEED   = 7
export NUM_CORES = 2
