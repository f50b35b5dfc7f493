# =============================================================================
# config.mk      Stock OpenROAD flow settings for the trim logic
# =============================================================================

FLOW_CONFIG_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = lazref_trim_calc
export DESIGN_NICKNAME = lazref_trim_calc
export PLATFORM        = sky130hd

export VERILOG_FILES = $(FLOW_CONFIG_DIR)/../rtl/lazref_trim_calc.sv
export SDC_FILE      = $(FLOW_CONFIG_DIR)/constraint.sdc

# -----------------------------------------------------------------------------
# Library corners
# -----------------------------------------------------------------------------

# Both corners are repaired, because the stock flow repairs only one unless
# CORNERS is given.
SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# -----------------------------------------------------------------------------
# Floorplan and repair
# -----------------------------------------------------------------------------

export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60
export TNS_END_PERCENT    = 100
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
