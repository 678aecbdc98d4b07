FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PDK_ROOT ?= /opt/pdk
CELL_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = redzo_cal
export DESIGN_NICKNAME = redzo_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)../rtl/redzo_cal.sv
export SDC_FILE = $(FLOW_DIR)redzo_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# TIMING CORNERS
# Both enclose the specification's 1.7 to 1.9 V and -40 to 85 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.2

# FLOORPLAN
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.6
