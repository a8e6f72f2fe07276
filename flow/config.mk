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
# No resizing, buffering or cloning. CLK is the only clock root given to the
# tree builder, and its one sink is the pin gate, so no tree is built and the
# pin gate drives the three clock pins as in the SPICE sequencer.
export PRE_FLOORPLAN_TCL       = $(FLOW_SOURCES)/keep.tcl
export DONT_BUFFER_PORTS       = 1
export CTS_ARGS                = -clk_nets CLK
export SKIP_CTS_REPAIR_TIMING  = 1
export SKIP_INCREMENTAL_REPAIR = 1

# ============================================================================
# routing
# ============================================================================
export OR_SEED = 1
