# ----------------------------------------------------------------------------
# config.mk  ORFS design configuration of the self-test
# ----------------------------------------------------------------------------
FLOW_DIR    := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

ifeq ($(strip $(PERIOD_NS)),)
  $(error PERIOD_NS is not set; run the flow through flow/run.sh)
endif

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME        = selftest
export DESIGN_NICKNAME    = selftest
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/selftest.sv
export SDC_FILE           = $(FLOW_DIR)/selftest.sdc
export SYNTH_HDL_FRONTEND = slang

# The platform reads the period out of the SDC with sed, which cannot follow
# a Tcl variable, so ABC is given it here.
export ABC_CLOCK_PERIOD_IN_PS = $(shell awk "BEGIN { print $(PERIOD_NS) * 1000 }")

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# Repair sees the slow and fast libraries together, not the platform's
# typical one alone. SLOW_LIB_FILES and FAST_LIB_FILES are the platform's.
export CORNERS = slow fast

# The margins cover the final timing's wire RC, 11% off nominal
export SETUP_SLACK_MARGIN = 0.10
export HOLD_SLACK_MARGIN  = 0.05

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The die follows the netlist. The platform's core margin of 17.5 um holds
# its power ring.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.50
export MAKE_TRACKS      = $(FLOW_DIR)/make_tracks.tcl

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# The Liberty fanout limit of 8 holds on clock nets too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ----------------------------------------------------------------------------
# Routing and fill
# ----------------------------------------------------------------------------
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
