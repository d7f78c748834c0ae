# ==============================================================================
# config.mk  ORFS settings of orgbal_seq on sky130hd
# ==============================================================================

ORGBAL_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
ORGBAL_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = orgbal_seq
export DESIGN_NICKNAME = orgbal_seq
export PLATFORM        = sky130hd

# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------

export VERILOG_FILES      = $(ORGBAL_FLOW)/../rtl/orgbal_seq.sv
export SDC_FILE           = $(ORGBAL_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(ORGBAL_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(ORGBAL_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan and repair
# ------------------------------------------------------------------------------

export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# One free site beside every cell gives the router pin access between
# neighbours, and keeps conb_1 clear of the cells that break npc.2 beside it.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.10
export TNS_END_PERCENT    = 100

export NUM_CORES ?= 1
