#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh: sequencer testbench in Icarus around the macro model
# ----------------------------------------------------------------------------
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/tb}
mkdir -p "$work"
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog

# The kit's functional cell models carry no delay, so the wake delay line
# settles at once here; its timing is judged by the SPICE benches.
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0 -o "$work/seq_tb.vvp" \
  "$root/tb/iguram_seq_tb.sv" "$root/model/iguram.sv" "$root/rtl/iguram_seq.sv" \
  "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"
vvp -n "$work/seq_tb.vvp" | tee "$work/seq_tb.log"

# both figures, or the run failed
grep -q '^failures = [0-9]*$' "$work/seq_tb.log"
grep -q '^unknown_outputs = [0-9]*$' "$work/seq_tb.log"
