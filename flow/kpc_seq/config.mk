# ============================================================================
# config.mk    ORFS configuration of kpc_seq on sg13g2_stdcell
# ============================================================================

# Design
export DESIGN_NAME     = kpc_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES   = $(DESIGN_DIR)/../../rtl/kpc_seq.sv
export SDC_FILE        = $(DESIGN_DIR)/constraint.sdc

# Corners
# The stock flow repairs only the corner it loads, so both are given.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# Floorplan and placement
export CORE_UTILIZATION  = 30
export PLACE_DENSITY     = 0.60
export MAKE_TRACKS       = $(DESIGN_DIR)/make_tracks.tcl

# Clock tree
# Liberty limits fanout to 8, and the clock nets are held to it as well.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# Routing
export FASTROUTE_TCL     = $(DESIGN_DIR)/fastroute.tcl

# Finishing
# Fill goes in after detailed routing, where the decap cells were not clean,
# so only the plain fillers are used.
export FILL_CELLS        = sg13g2_fill_1 sg13g2_fill_2

# Run time
export NUM_CORES         = 1
