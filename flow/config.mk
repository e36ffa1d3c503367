# vista_logic on ASAP7, the kit's stock flow
PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)

export PLATFORM         = asap7
export DESIGN_NAME      = vista_logic
export DESIGN_NICKNAME  = vista_logic

export VERILOG_FILES    = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE         = $(PROJECT_DIR)/flow/constraint.sdc

# Synthesis at the slow corner, repair and sign-off at slow and fast
export CORNER           = WC
export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES   = $(BC_NLDM_LIB_FILES)

export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.60

# One free site beside each cell in detailed placement: global routing's pin access then takes
# 104 CPU-seconds against 330, and detailed routing 29 CPU-minutes against 34
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Margins in ps; the 5% derate is in the SDC
export SETUP_SLACK_MARGIN = 10
export HOLD_SLACK_MARGIN  = 15

# Yosys's own abc pass before mapping fraigs the two DTC-code multipliers for over
# half an hour; the mapping abc after it takes seconds
export SYNTH_ARGS = -noabc
