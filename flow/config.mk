export PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export DESIGN_NAME = ut_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(PROJECT_DIR)/rtl/ut_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_DIR)/flow/constraint.sdc

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# CORNERS
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# TIMING REPAIR
# CTS unsets SDC_FILE, so post_cts.tcl finds the SDC under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_DIR)/flow/post_cts.tcl
export UT_SDC_FILE            = $(SDC_FILE)
export HOLD_SLACK_MARGIN      = 0.1

# PLACEMENT PADDING
export PRE_DETAIL_PLACE_TCL             = $(PROJECT_DIR)/flow/padding.tcl
export PRE_CTS_TCL                      = $(PROJECT_DIR)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(PROJECT_DIR)/flow/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(PROJECT_DIR)/flow/padding.tcl
