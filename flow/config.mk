export DESIGN_NAME = mootrim_cal
export PLATFORM    = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/mootrim_cal.sv
export SDC_FILE      = $(DESIGN_DIR)/mootrim_cal.sdc

# CORNERS
# The views nearest the design's slow (ss, 1.62 V, -40 C) and fast (ff,
# 1.98 V, 105 C) corners. The slow view's 1.60 V errs on the slow side.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# REPAIR
# Repair works on the worst 5% of the failing endpoints, which bounds its
# run time when a path cannot be fixed.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 5

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.50
