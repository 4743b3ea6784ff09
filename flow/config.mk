# ------------------------------------------------------------
# config.mk  ORFS settings of sar_ctrl on sky130hd
# ------------------------------------------------------------
FLOW_DIR := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------
# Design
# ------------------------------------------------------------
export DESIGN_NAME        = sar_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/sar_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA           = 1

# ------------------------------------------------------------
# Corners
# ------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v40.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------
export CORE_UTILIZATION  = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# ------------------------------------------------------------
# Repair and hooks
# ------------------------------------------------------------
export HOLD_SLACK_MARGIN = 0.1

# The AND gates are held dont_touch from the grid on, except in CTS, and the
# latches from CTS on.
export POST_PDN_TCL = $(FLOW_DIR)/post_pdn.tcl
export PRE_CTS_TCL  = $(FLOW_DIR)/pre_cts.tcl

# The port budgets follow the built tree, so CTS leaves timing repair to
# post_cts.tcl, which reads the SDC again from SAR_CTRL_SDC.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export SAR_CTRL_SDC           = $(SDC_FILE)

# conb_1 beside some cells breaks npc.2, so every legalisation pads it.
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl
