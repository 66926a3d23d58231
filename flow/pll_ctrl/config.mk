ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
PDK_ROOT ?= /opt/pdk
CELL_LIBRARY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = pll_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(ROOT)/flow/pll_ctrl/constraint.sdc

# repair at both corners that the routed block is timed at
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBRARY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBRARY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
