# =============================================================================
# config.mk    ORFS design configuration of the calibration FSM
# =============================================================================

TEKCMP_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
TEKCMP_ROOT := $(abspath $(TEKCMP_FLOW)/..)

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------

export DESIGN_NAME            = tekcmp_cal_fsm
export PLATFORM               = ihp-sg13g2
export VERILOG_FILES          = $(TEKCMP_ROOT)/rtl/tekcmp_cal_fsm.sv
export SDC_FILE               = $(TEKCMP_FLOW)/tekcmp_cal_fsm.sdc
export SYNTH_HDL_FRONTEND     = slang

# The platform reads the period from the SDC with sed, which misses a period
# given through a Tcl variable, so it is stated here in ps.
export ABC_CLOCK_PERIOD_IN_PS = 50000

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES         = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Hold is repaired with both corners loaded at once, and judged afterwards one
# corner at a time on the extracted wiring, so the repair keeps 0.1 ns spare.
export HOLD_SLACK_MARGIN      = 0.1

# -----------------------------------------------------------------------------
# Floorplan and placement
# -----------------------------------------------------------------------------

export CORE_UTILIZATION       = 30
export PLACE_DENSITY          = 0.60
export MAKE_TRACKS            = $(TEKCMP_FLOW)/tracks.tcl

# -----------------------------------------------------------------------------
# Clock tree
# -----------------------------------------------------------------------------

# The Liberty fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100

# Timing is repaired after the tree in the hook, once the SDC has been read
# again with the clock propagated. The hook cannot see SDC_FILE, which the
# flow erases by then, so the path goes under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(TEKCMP_FLOW)/post_cts.tcl
export TEKCMP_SDC             = $(TEKCMP_FLOW)/tekcmp_cal_fsm.sdc

# -----------------------------------------------------------------------------
# Routing and finishing
# -----------------------------------------------------------------------------

export FASTROUTE_TCL          = $(TEKCMP_FLOW)/fastroute.tcl

# The fill is placed after detailed routing, where the decap cells' Metal1
# inside the row could meet routed wires, so only plain fill is used.
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES              = 1
