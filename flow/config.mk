ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = trim_control
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(ROOT)/rtl/trim_control.sv
export SDC_FILE           = $(ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 30

# REPAIR AND ROUTING
export HOLD_SLACK_MARGIN = 0.2
export OR_SEED           = 1

# The stock reports merge the corners, so this adds each corner's worst slacks to the metrics.
export POST_FINAL_REPORT_TCL = $(ROOT)/flow/corner_slacks.tcl
