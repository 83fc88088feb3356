# ==============================================================================
# config.mk : ORFS settings of paswo_cal on ihp-sg13g2
# ==============================================================================
FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME        = paswo_cal
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/paswo_cal.sv
export SDC_FILE           = $(FLOW_DIR)/paswo_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# ORFS unsets SDC_FILE before the clock tree step, and the hook reads it again
export PASWO_SDC          = $(SDC_FILE)

# Area mapping gives a sixth fewer cells, and the router's time follows the
# cell count. The counter at RF/8 still closes after repair.
export ABC_AREA           = 1

# ------------------------------------------------------------------------------
# Timing corners
# ------------------------------------------------------------------------------
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# The flow repairs without the 5% derate of the sign-off report, so the margins
# stand in for it
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
export CORE_UTILIZATION   = 45
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(FLOW_DIR)/make_tracks.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the clock tree too. Leaves take 8 sinks at
# most, and a buffer at least every 50 um keeps the root of clk under the
# limit (at 100 um it drove 16 leaf buffers). Timing is repaired in the hook,
# after the SDC has been read again with the tree in place.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 50
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# ------------------------------------------------------------------------------
# Routing and fill
# ------------------------------------------------------------------------------
export FASTROUTE_TCL          = $(FLOW_DIR)/fastroute.tcl
export PRE_DETAIL_ROUTE_TCL   = $(FLOW_DIR)/pre_route.tcl

# Decap cells break rule M1.b, so only plain fill is placed
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2
