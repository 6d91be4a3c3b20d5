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

# REPAIR
export HOLD_SLACK_MARGIN      = 20
export SETUP_SLACK_MARGIN     = 20
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_CONFIG_DIR)/post_cts.tcl
