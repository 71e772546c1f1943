# trim_ctrl on sky130hd

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = trim_ctrl
export PLATFORM    = sky130hd

# Read the RTL with slang, because Yosys's own reader rejects a concatenation after return
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/trim_ctrl.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/constraint.sdc

# Repair at both library corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2

# Repair after the tree from a fresh read of the SDC, so that port delays count from the mean clock arrival
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL  = $(PROJECT_ROOT)/flow/post_cts.tcl
export TRIM_CTRL_SDC = $(SDC_FILE)

# Size the core
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Run on two threads of the shared machine
export NUM_CORES ?= 2
