# ============================================================================
# config.mk                 stock-flow settings of the control logic
# ============================================================================

FLOW_ROOT ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export PLATFORM           = asap7
export DESIGN_NAME        = pll_ctrl
export DESIGN_NICKNAME    = pll_ctrl
export ASAP7_USE_VT       = LVT

export VERILOG_FILES      = $(addprefix $(FLOW_ROOT)/rtl/,pll_pkg.sv mash11.sv freq_counter.sv \
                              lock_detect.sv band_search.sv kv_cal.sv code_table.sv \
                              pll_seq.sv pll_ctrl.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_ROOT)/flow/constraint.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# Synthesis maps at the slow Liberty (0.63 V, 100 C). Placement, tree and
# routing repair both corners, and the 5% derate is in the SDC.

export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 10

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION   = 45
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.60

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

export NUM_CORES          = 2
export SKIP_LAST_GASP     = 1
