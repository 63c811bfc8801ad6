# ============================================================================
# config.mk  ORFS settings of the calibration logic
# ============================================================================
BLOCK_DIR    := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(BLOCK_DIR)/../..)

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME        = rc_calibration
export DESIGN_NICKNAME    = rc_calibration
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/rc_calibration.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(BLOCK_DIR)/constraint.sdc

# The flow erases SDC_FILE before the clock tree step, so the hook that
# reads the constraints again after the tree gets the path under this name.
export CALIBRATION_SDC    = $(BLOCK_DIR)/constraint.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
export DIE_AREA      = 0 0 120 120
export CORE_AREA     = 20.16 22.68 99.84 98.28
export PLACE_DENSITY = 0.50
export MAKE_TRACKS   = $(BLOCK_DIR)/make_tracks.tcl

# ----------------------------------------------------------------------------
# Clock tree and timing repair
# ----------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree, so leaf clusters stay at 8.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(BLOCK_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1

# ----------------------------------------------------------------------------
# Routing and fill
# ----------------------------------------------------------------------------
export FASTROUTE_TCL = $(BLOCK_DIR)/fastroute.tcl

# Decap cells break M1.b next to some cells, so the rows get fill cells alone.
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
