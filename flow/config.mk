export DESIGN_NAME = sar_control
export DESIGN_NICKNAME = sar_control
export PLATFORM = sky130hd

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
PDK_ROOT ?= /opt/pdk
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sar_control.sv $(PROJECT_ROOT)/rtl/sar_clock_gate.sv
export VERILOG_INCLUDE_DIRS = $(PROJECT_ROOT)/rtl
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# timing repair
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1

# Tie cells get a site of space on each side before every legalisation,
# because a conb_1 that abuts some cells breaks npc.2 in the GDS.
TIE_PADDING = $(PROJECT_ROOT)/flow/tie_padding.tcl
export PRE_DETAIL_PLACE_TCL = $(TIE_PADDING)
export PRE_CTS_TCL = $(TIE_PADDING)
export PRE_GLOBAL_ROUTE_TCL = $(TIE_PADDING)
