# ldo_seq on sky130hd

FLOW_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT    := $(abspath $(FLOW_DESIGN_DIR)/..)
HD_LIB_DIR      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = ldo_seq
export DESIGN_NICKNAME = ldo_seq
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/ldo_seq.sv
export SYNTH_HDL_FRONTEND = slang

# Place and route the project's own gate netlist (make seq), the one its testbench and clock check see
export SYNTH_NETLIST_FILES = $(PROJECT_ROOT)/build/ldo_seq.v
export SDC_FILE           = $(FLOW_DESIGN_DIR)/ldo_seq.sdc

# Timing corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 5 5 55 55
export PLACE_DENSITY = 0.4

# Buffer the inputs only, because each output must stay the Q of its flop
export BUFFER_PORTS_ARGS = -inputs -buffer_cell sky130_fd_sc_hd__buf_2

# Clock tree on GCLK alone, and the ICG kept as drawn in the RTL
export PRE_FLOORPLAN_TCL = $(FLOW_DESIGN_DIR)/keep_icg.tcl
export PRE_CTS_TCL       = $(FLOW_DESIGN_DIR)/gclk_tree.tcl
