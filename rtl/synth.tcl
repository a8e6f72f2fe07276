# ----------------------------------------------------------------------------
# synth.tcl: synthesis of iguram_seq onto sky130_fd_sc_hd
# ----------------------------------------------------------------------------

yosys -import

# Run from the project's root (yosys -c rtl/synth.tcl) with TMPDIR=/tmp for abc.
# The flow writes its own copy under its run folder through SYNTH_DIR.
set lib    $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set outdir build/rtl
if {[info exists ::env(SYNTH_DIR)]} {
  set outdir $::env(SYNTH_DIR)
}
file mkdir $outdir

# Kit cells stay as instantiated
read_liberty -lib $lib
read_slang rtl/iguram_seq.sv --top iguram_seq

synth -top iguram_seq -flatten
dfflibmap -liberty $lib
abc -liberty $lib
opt_clean -purge

autoname
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
check -assert

stat -liberty $lib
write_verilog -noattr $outdir/iguram_seq.v
write_json $outdir/iguram_seq.json
