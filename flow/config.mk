FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = delay_line
export PLATFORM = sky130hd
export VERILOG_FILES = $(ROOT_DIR)/rtl/delay_line.sv
export SDC_FILE = $(FLOW_DIR)/delay_line.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
# The die must span one pitch of the platform's met4 and met5 straps (27.2 um)
# each way.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.4

# TIMING CORNERS
# Supply and temperature of each lie at or beyond the edges of the macro's range
# (1.71 to 1.89 V, -40 to 85 C).
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
