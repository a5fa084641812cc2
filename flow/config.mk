# abotemp_seq on sky130hd through the stock flow (run by flow/flow.tcl)
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME     = abotemp_seq
export DESIGN_NICKNAME = abotemp_seq
export PLATFORM        = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(FLOW_DIR)/../rtl/abotemp_seq.sv
export SDC_FILE      = $(FLOW_DIR)/abotemp_seq.sdc

# corners
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# floorplan
export CORE_UTILIZATION = 30
# The pins sit on met3 at the die's edge: a wider margin keeps them clear of the via
# stacks of a met4 stripe on the core's edge (met3 spacing, left by the router).
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.55

# repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
