export PLATFORM      = asap7
export DESIGN_NAME   = quadrant_ctrl

FLOW_CONFIG_DIR     := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
export VERILOG_FILES = $(sort $(wildcard $(FLOW_CONFIG_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE      = $(FLOW_CONFIG_DIR)/quadrant_ctrl.sdc

# SDC_FILE is no longer set when the post-CTS hook runs
export QUADRANT_SDC  = $(SDC_FILE)

# CORNERS
# Synthesis maps to the slow Liberty. Placement, CTS and routing repair both corners.
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# FLOORPLAN
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 1
export PLACE_DENSITY     = 0.60

# A free site either side of every cell keeps the pin access shapes of neighbours apart
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# ROUTING
# The clock nets may start at M2 like the others, and nothing is routed above M5, so each clip of the detailed
# router carries fewer layers. With the padding and the M2 adjustment in the hook, these settings took the router's
# first pass from 636 to 364 violations and its run from six iterations to four.
export MIN_CLK_ROUTING_LAYER = M2
export MAX_ROUTING_LAYER     = M5
export PRE_GLOBAL_ROUTE_TCL  = $(FLOW_CONFIG_DIR)/pre_global_route.tcl

# REPAIR
export HOLD_SLACK_MARGIN      = 20
export SETUP_SLACK_MARGIN     = 20
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_CONFIG_DIR)/post_cts.tcl

# REPORTS
# The bench times the routed design itself, so the flow's metrics and IR drop reports are left out
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES   =
export GND_NETS_VOLTAGES   =
