# ----------------------------------------------------------------------------
# config.mk   Stock OpenROAD flow settings for level_ctrl
# ----------------------------------------------------------------------------

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LIBERTY  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__

# ============================================================================
# Design
# ============================================================================
export DESIGN_NAME        = level_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../rtl/level_ctrl.sv)
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ============================================================================
# Timing corners
# ============================================================================
# The platform's own Liberty is typical only, and its slow view is at 1.6 V,
# above the macro's 1.4 V floor. Each slow view gets its own corner, because
# OpenSTA times a corner with the last of the files read into it.
export CORNERS                = slow slow_hot fast
export SLOW_LIB_FILES         = $(LIBERTY)ss_n40C_1v40.lib
export SLOW_HOT_LIB_FILES     = $(LIBERTY)ss_100C_1v40.lib
export FAST_LIB_FILES         = $(LIBERTY)ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN      = 0.1
export POST_FINAL_REPORT_TCL  = $(FLOW_DIR)/corner_slack.tcl

# ============================================================================
# Floorplan and placement
# ============================================================================
# The die is large enough for two met4 and met5 straps of the stock grid.
export DIE_AREA       = 0 0 60 60
export CORE_AREA      = 10 10 50 50
export PLACE_DENSITY  = 0.40
