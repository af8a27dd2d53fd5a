# ----------------------------------------------------------------------------
# config.mk   logta_ctrl on sky130hd, stock OpenROAD flow
# ----------------------------------------------------------------------------
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = logta_ctrl
export DESIGN_NICKNAME = logta_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES   = $(FLOW_DIR)/../rtl/logta_ctrl.sv
export SDC_FILE        = $(FLOW_DIR)/constraint.sdc

# ============================================================================
# Floorplan
# ============================================================================
# The die is set by hand. At 40 % utilisation it is 44 um square, and the
# detailed router then takes 32 iterations to clear its last violation.
export DIE_AREA        = 0 0 70 70
export CORE_AREA       = 5 5 65 65
export PLACE_DENSITY   = 0.30

# ============================================================================
# Timing corners
# ============================================================================
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2
