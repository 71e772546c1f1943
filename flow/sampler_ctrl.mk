# sampler_ctrl on sky130hd

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sampler_ctrl
export PLATFORM    = sky130hd

# Read the SystemVerilog with slang, as for trim_ctrl
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sampler_ctrl.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/sampler_ctrl.sdc

# Repair at both library corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2

# Size the core
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Run on two threads of the shared machine
export NUM_CORES ?= 2
