# ------------------------------------------------------------------------------
# config.mk: ORFS settings of krihad_seq on sky130hd
# ------------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = krihad_seq
export DESIGN_NICKNAME = krihad_seq
export PLATFORM        = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/krihad_seq.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# ------------------------------------------------------------------ corners
# Slow is the kit's Liberty nearest 1.62 V and -20 C, fast the one nearest
# 1.98 V and 85 C, the macro's own supply and temperature range.

KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# ------------------------------------------------------------------ floorplan

export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.35

# ------------------------------------------------------------------ repair

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

export MAX_REPAIR_ANTENNAS_ITER_DRT = 5
