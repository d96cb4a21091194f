export FLOW_FOLDER := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))
export PROJECT_ROOT := $(realpath $(FLOW_FOLDER)/..)

export DESIGN_NAME = cal
export DESIGN_NICKNAME = cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_FOLDER)/cal.sdc

# about 860 cells and 7,900 um2 after synthesis, so the core is filled to about half
export DIE_AREA = 0 0 150 150
export CORE_AREA = 10 10 140 140
export PLACE_DENSITY = 0.6

# The slow corner is the lowest supply at -40 C and the fast one the highest at
# -40 C, the kit's nearest libraries outside 1.62 to 1.98 V and 0 to 70 C.
export LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export SYNTH_ARGS = -noabc
export OR_SEED = 1
