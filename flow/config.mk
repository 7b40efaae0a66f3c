# =============================================================================
# config.mk  sequencer on sg13g2_stdcell, stock OpenROAD flow
# =============================================================================

FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES        = $(FLOW_SOURCE)/../rtl/sequencer.sv
export VERILOG_INCLUDE_DIRS = $(FLOW_SOURCE)/../rtl
export SYNTH_HDL_FRONTEND   = slang
export SDC_FILE             = $(FLOW_SOURCE)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 50000

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------

# The power ring needs a core of 100 um or more and 20 um between core and
# die edge, far more than the cells fill. Edges lie on the site grid
# (0.48 um by 3.78 um), so the core keeps 210 sites by 27 rows.
export DIE_AREA  = 0 0 141.12 147.42
export CORE_AREA = 20.16 22.68 120.96 124.74

# Track pitches of the cell grid (0.48 um sites, 0.42 um rows) on Metal1 to
# Metal5. The platform's own pitches miss the pins and slow routing.
export MAKE_TRACKS   = $(FLOW_SOURCE)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl

# -----------------------------------------------------------------------------
# Clock tree and repair
# -----------------------------------------------------------------------------

# The Liberty fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.1

# -----------------------------------------------------------------------------
# Fill
# -----------------------------------------------------------------------------

# The platform's list holds decap cells. They are left out here.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# -----------------------------------------------------------------------------
# Reports
# -----------------------------------------------------------------------------

export POST_FINAL_REPORT_TCL = $(FLOW_SOURCE)/corners.tcl
