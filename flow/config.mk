# ------------------------------------------------------------------------------
# config.mk    Stock ORFS settings for stage_code on sky130hd
# ------------------------------------------------------------------------------

export DESIGN_NAME     = stage_code
export DESIGN_NICKNAME = stage_code
export PLATFORM        = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/stage_code.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/constraint.sdc

# floorplan
export DIE_AREA      = 0 0 50 50
export CORE_AREA     = 5 5 45 45
export PLACE_DENSITY = 0.4

# timing corners
LIBERTY_DIR              = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
