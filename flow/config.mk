# ============================================================================
# config.mk  OpenROAD flow settings of the pulse generator
# ============================================================================

FLOW_DIR                      := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR                   := $(abspath $(FLOW_DIR)/..)

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME            = pulsegen
export PLATFORM               = ihp-sg13g2

# The table package must be read ahead of the module that imports it.
export VERILOG_FILES          = $(PROJECT_DIR)/rtl/pulsegen_table.sv \
                                $(PROJECT_DIR)/rtl/pulsegen.sv
export SDC_FILE               = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND     = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# Timing repair sees the slow and the fast Liberty in one session, so hold
# is fixed at the fast corner and setup at the slow one. The margins cover
# the gap between the flow's estimates and the extracted, scaled parasitics
# that flow/sta.tcl times.
export CORNERS                = slow fast
export HOLD_SLACK_MARGIN      = 0.05
export SETUP_SLACK_MARGIN     = 0.05

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The core starts on a whole site (0.48 um) and a whole row (3.78 um), so the
# tracks of flow/tracks.tcl line up with the cell pins. The 18 um margin
# holds the platform's power rings.
export DIE_AREA               = 0 0 125.28 128.52
export CORE_AREA              = 17.76 18.90 107.52 109.62
export MAKE_TRACKS            = $(FLOW_DIR)/tracks.tcl
export IO_CONSTRAINTS         = $(FLOW_DIR)/pins.tcl

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100

# Port delays follow the mean clock arrival, which exists only once the tree
# is built. The stock repair after the tree is skipped and flow/post_cts.tcl
# reads the constraints again before it repairs.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# SDC_FILE is unset by the time POST_CTS_TCL runs.
export PULSEGEN_SDC           = $(FLOW_DIR)/constraint.sdc

# ----------------------------------------------------------------------------
# Routing and fill
# ----------------------------------------------------------------------------
export FASTROUTE_TCL          = $(FLOW_DIR)/fastroute.tcl

# Decap cells placed after routing can break spacing to the wires, so only
# fillers are used.
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2
