# ------------------------------------------------------------------------------
# config.mk
# ORFS design configuration of lms_update
# ------------------------------------------------------------------------------

FLOW_DESIGN_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = lms_update
export DESIGN_NICKNAME = lms_update
export PLATFORM        = ihp-sg13g2

# ------------------------------------------------------------------------------
# Sources and constraints
# ------------------------------------------------------------------------------

export VERILOG_FILES      = $(abspath $(FLOW_DESIGN_DIR)/../../rtl/lms_update.sv)
export SDC_FILE           = $(FLOW_DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA           = 1

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# SLOW_LIB_FILES and FAST_LIB_FILES come from the platform.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.2

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_DESIGN_DIR)/make_tracks.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------

# The Liberty fanout limit of 8 holds on the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ------------------------------------------------------------------------------
# Routing and fill
# ------------------------------------------------------------------------------

export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)/fastroute.tcl

# Decap cells inserted after detailed routing were not clean, so fill only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
