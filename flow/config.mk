# ORFS configuration of column_ctrl on sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = column_ctrl
export DESIGN_NICKNAME = column_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/column_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Repair and time at the slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Keep the delay cells from the first step on
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/dont_touch.tcl

# A small die that still holds two met4 and met5 power straps
export DIE_AREA = 0 0 80 80
export CORE_AREA = 5.52 5.44 74.52 74.8
export PLACE_DENSITY = 0.5

# Drive the pins from the phase gates themselves, so that the word-line and
# sense strobes keep matched paths
export DONT_BUFFER_PORTS = 1

# The tree builder rewires the delay cells' inputs, so they are free during
# clock tree synthesis, and timing is repaired after it
export PRE_CTS_TCL = $(FLOW_DIR)/cts_release.tcl
export POST_CTS_TCL = $(FLOW_DIR)/cts_keep.tcl
export SKIP_CTS_REPAIR_TIMING = 1

# Put no delay buffers at the clock root to match the phase gates' branch to
# the registers' tree, since they would come ahead of the whole chain
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay
