# ==============================================================================
# config.mk           the controller through the stock OpenROAD flow
# ==============================================================================
HERE := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME        = ctrl
export DESIGN_NICKNAME    = ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(HERE)../rtl/ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(HERE)ctrl.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# The flow repairs both libraries, not the typical one alone.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.1

# ------------------------------------------------------------------------------
# Floorplan, place, clock tree
# ------------------------------------------------------------------------------
export CORE_UTILIZATION   = 60
export PLACE_DENSITY      = 0.7
export TNS_END_PERCENT    = 100

# The fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ------------------------------------------------------------------------------
# Route, fill
# ------------------------------------------------------------------------------
export MAKE_TRACKS        = $(HERE)tracks.tcl
export FASTROUTE_TCL      = $(HERE)fastroute.tcl

# Decap cells break rule M1.b of the kit's DRC deck: fill cells alone.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

# Metal fill toward the kit's density rules. The platform's fill (2 x 5 um, 1 um
# from any wire) left Metal2 to Metal5 at 15 to 32 %; these rules place squares
# down to 2 um at the kit's filler spacings. The platform sets FILL_CONFIG
# unconditionally, hence the override.
export USE_FILL           = 1
override export FILL_CONFIG = $(HERE)fill.json

export OR_SEED            = 1
