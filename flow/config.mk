# ----------------------------------------------------------------------------
# config.mk: ORFS design configuration of the sequencer
# ----------------------------------------------------------------------------

export DESIGN_NAME     = iguram_seq
export DESIGN_NICKNAME = iguram_seq
export PLATFORM        = sky130hd

FLOW_SOURCES := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_SOURCES)/..)
KIT_LIB      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ============================================================================
# sources and constraints
# ============================================================================
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/iguram_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_SOURCES)/constraint.sdc

# ============================================================================
# corners
# ============================================================================
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ============================================================================
# floorplan and placement
# ============================================================================
export DIE_AREA      = 0 0 46 46
export CORE_AREA     = 5.52 5.44 40.48 40.8
export PLACE_DENSITY = 0.55

# ============================================================================
# kept cells and hold repair
# ============================================================================
export PRE_FLOORPLAN_TCL  = $(FLOW_SOURCES)/keep.tcl
export HOLD_SLACK_MARGIN  = 0.1

# ============================================================================
# routing
# ============================================================================
export OR_SEED = 1
