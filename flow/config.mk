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
# The flow takes the netlist that rtl/synth.tcl wrote into the run folder, the
# one that the SPICE sequencer is converted from, instead of its own synthesis.
export VERILOG_FILES       = $(PROJECT_ROOT)/rtl/iguram_seq.sv
export SYNTH_NETLIST_FILES = $(WORK_HOME)/synth/iguram_seq.v
export SDC_FILE            = $(FLOW_SOURCES)/constraint.sdc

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
# netlist kept as synthesised
# ============================================================================
# No resizing, buffering or cloning. The tree builder is given clk_pin as
# its only root, whose one sink is the clock gate, so it builds no tree. CLK
# has two sinks, the pin gate and the state gate, and a tree on it would stop
# on the kept gates (ODB-0370).
export PRE_FLOORPLAN_TCL       = $(FLOW_SOURCES)/keep.tcl
export DONT_BUFFER_PORTS       = 1
export CTS_ARGS                = -clk_nets clk_pin
export SKIP_CTS_REPAIR_TIMING  = 1
export SKIP_INCREMENTAL_REPAIR = 1

# ============================================================================
# routing
# ============================================================================
export OR_SEED = 1
