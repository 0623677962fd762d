export PLATFORM    = asap7
export DESIGN_NAME = ctrl_top

PAVETT_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# SOURCES
# pavett/flow.py passes VERILOG_FILES from the list the logic bench compiles.
export VERILOG_FILES
export SDC_FILE   = $(PAVETT_FLOW)/ctrl_top.sdc
export PAVETT_SDC = $(SDC_FILE)

# SYNTHESIS
# ABC's delay target is the period in ctrl_top.sdc.
export SYNTH_HDL_FRONTEND     = slang
export CORNER                 = WC
export ABC_CLOCK_PERIOD_IN_PS = 2500

# CORNERS
# Placement, tree, routing and repair see both corners, so that setup is repaired
# at slow and hold at fast.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# FLOORPLAN
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# TIMING REPAIR
# The stock repair after the tree runs before the constraints see the built tree,
# so it is skipped and post_cts.tcl repairs after reading them again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PAVETT_FLOW)/post_cts.tcl
export SETUP_SLACK_MARGIN     = 20
export HOLD_SLACK_MARGIN      = 20
