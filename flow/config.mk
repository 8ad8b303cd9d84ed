# ----------------------------------------------------------------------------
# config.mk   Flow settings for the trim logic on sky130hd
# ----------------------------------------------------------------------------
PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
HD_LIB       := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# design
export DESIGN_NAME           = fanrail_trim
export PLATFORM              = sky130hd
export VERILOG_FILES         = $(PROJECT_ROOT)/rtl/fanrail_trim.sv
export SDC_FILE              = $(PROJECT_ROOT)/flow/fanrail_trim.sdc

# The default reader stops at the function's return statement, so slang
# reads the RTL. It is built into this Yosys.
export SYNTH_HDL_FRONTEND    = slang

# floorplan and placement
export CORE_UTILIZATION      = 40
export PLACE_DENSITY         = 0.60

# corners
export CORNERS               = slow fast
export SLOW_LIB_FILES        = $(HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES        = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# timing repair
export HOLD_SLACK_MARGIN     = 0.1

# The stock reports give only the worst slack over both corners.
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corner_slack.tcl
