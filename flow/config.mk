# ----------------------------------------------------------------------------
# config.mk    window counter on the ORFS ihp-sg13g2 platform
# ----------------------------------------------------------------------------
COUNTER_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
COUNTER_ROOT := $(abspath $(COUNTER_FLOW)/..)

# Design
export DESIGN_NAME                  = tf_counter
export PLATFORM                     = ihp-sg13g2
export VERILOG_FILES                = $(COUNTER_ROOT)/rtl/tf_counter.sv
export SDC_FILE                     = $(COUNTER_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND           = slang

# The CTS stage erases SDC_FILE before its POST_CTS_TCL runs, so the hook
# finds the constraints under a name of its own.
export COUNTER_SDC                  = $(SDC_FILE)

# Corners
export CORNERS                      = slow fast
export HOLD_SLACK_MARGIN            = 0.1
export SETUP_SLACK_MARGIN           = 0.1

# Floorplan
export CORE_UTILIZATION             = 35
export PLACE_DENSITY                = 0.60
export MAKE_TRACKS                  = $(COUNTER_FLOW)/tracks.tcl

# Clock tree
# The Liberty fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE             = 8
export CTS_BUF_DISTANCE             = 100

# Port budgets follow the built tree, so timing is repaired only once the SDC
# has been read again after clock tree synthesis.
export SKIP_CTS_REPAIR_TIMING       = 1
export POST_CTS_TCL                 = $(COUNTER_FLOW)/post_cts.tcl

# Routing
# The platform's filler list includes decap cells; this one has fill cells
# only, and they go in before detailed routing.
export FASTROUTE_TCL                = $(COUNTER_FLOW)/fastroute.tcl
export FILL_CELLS                   = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL         = $(COUNTER_FLOW)/fill.tcl

# Limits by count
export NUM_CORES                    = 2
export DETAILED_ROUTE_END_ITERATION = 20
