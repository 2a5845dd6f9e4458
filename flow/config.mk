export DESIGN_NAME     = seq
export DESIGN_NICKNAME = seq
export PLATFORM        = sky130hd

FLOW_DIR := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))

# flow.tcl passes CHANNELS on the make command line.
CHANNELS ?= 1

export VERILOG_FILES      = $(realpath $(FLOW_DIR)/../rtl/seq.sv)
export VERILOG_TOP_PARAMS = CHANNELS $(CHANNELS)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/seq.sdc

# CORNERS
# The kit's slow and fast Liberty nearest the ends of VDDL, 1.62 V and 1.98 V. The flow
# repairs setup and hold at both.
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES   = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# FIGURES
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/report.tcl
