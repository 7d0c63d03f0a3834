# cal_fsm on sky130_fd_sc_hd, stock ORFS

FLOW_DESIGN_DIR := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
SKY130_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = cal_fsm
export DESIGN_NICKNAME = cal_fsm
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DESIGN_DIR)/../rtl/cal_fsm.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DESIGN_DIR)/cal_fsm.sdc

# abc takes its delay target in ps. Left unset, the stock flow copies the
# SDC's period, which is in ns here.
export ABC_CLOCK_PERIOD_IN_PS = 25000

# The stock flow unsets SDC_FILE before the post-CTS hook, so the hook
# reads the constraints under this name.
export CAL_FSM_SDC = $(FLOW_DESIGN_DIR)/cal_fsm.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# Timing repair after the tree runs in the hook, with the clocks propagated
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DESIGN_DIR)/post_cts.tcl

export NUM_CORES = 2
