# ------------------------------------------------------------------------------------------------
# config.mk         stock flow settings of the trim logic
# ------------------------------------------------------------------------------------------------
KASEL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

# ------------------------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------------------------
export DESIGN_NAME        = kasel_trim
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(KASEL_ROOT)/rtl/kasel_trim.sv
export SDC_FILE           = $(KASEL_ROOT)/flow/kasel_trim.sdc
export SYNTH_HDL_FRONTEND = slang
export WORK_HOME          = $(KASEL_ROOT)/build/flow

# ABC times to the faster clock, div16. The flow would otherwise take the first period in the
# SDC, which is clk_ref.
export ABC_CLOCK_PERIOD_IN_PS = 6500

# ------------------------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------------------------
KASEL_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KASEL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(KASEL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.10
export SETUP_SLACK_MARGIN = 0.10

# ------------------------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------------------------
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
