#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh: sequencer through the stock OpenROAD flow, with its figures
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${1:-$root/build/flow}
mkdir -p "$run"
run=$(cd "$run" && pwd)
results=$run/results/sky130hd/iguram_seq/base
rc_rules=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/openlane/rules.openrcx.sky130A
kit_lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
seq_spice=$root/spice/iguram_seq.spice

fail() {
  echo "flow: $1" >&2
  exit 1
}

FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
[ -f "$FLOW_HOME/Makefile" ] || fail "no ORFS flow under FLOW_HOME ('$FLOW_HOME')"
for tool in make yosys openroad klayout python3; do
  command -v "$tool" > /dev/null || fail "'$tool' is not installed"
done

# at most two cores for this job
cores=$(nproc)
(( cores > 2 )) && cores=2

# Yosys's abc can hang under a long TMPDIR, so it is kept short.
export TMPDIR=/tmp

orfs() {
  make -C "$run" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$run" NUM_CORES="$cores" "$@"
}

# ============================================================================
# synthesis of the SPICE sequencer, which the flow takes as it is
# ============================================================================
rm -rf "$run"/{logs,objects,reports,results,synth} "$run"/cells_* "$run"/routed_* "$run"/slack_*
( cd "$root" && SYNTH_DIR=$run/synth yosys -q -c rtl/synth.tcl -l "$run/synth.log" > /dev/null ) \
  || fail "synthesis failed; see $run/synth.log"
[ -s "$run/synth/iguram_seq.v" ] || fail "synthesis wrote no netlist"

# ============================================================================
# stock flow, from a clean run folder
# ============================================================================
if ! orfs > "$run/flow.log" 2>&1; then
  tail -20 "$run/flow.log" >&2
  fail "the ORFS flow failed; see $run/flow.log"
fi
[ -s "$results/6_final.odb" ] || fail "the flow wrote no 6_final.odb"

# ============================================================================
# every cell as synthesised
# ============================================================================
for stage in 1_synth 6_final; do
  CELLS_ODB=$results/$stage.odb CELLS_LIST=$run/cells_$stage.txt \
    openroad -no_splash -exit "$root/flow/cells.tcl" > "$run/cells_$stage.log" 2>&1 \
    || fail "listing the cells of $stage failed; see $run/cells_$stage.log"
done
diff <(grep -E '^(cell|pin) ' "$run/cells_1_synth.txt") <(grep -E '^(cell|pin) ' "$run/cells_6_final.txt") \
  > "$run/cells.diff" || fail "the routed cells differ from synthesis; see $run/cells.diff"

# Every kit rail on the grid's own net
awk '$1 == "supply" {
       pin = $2; sub(/.*\//, "", pin)
       want = (pin == "VPWR" || pin == "VPB") ? "POWER" : "GROUND"
       if ($3 != want) { print $2 " is on " $3; bad = 1 }
       seen = 1
     }
     END { if (!seen) { print "no supply pin listed"; bad = 1 } exit bad }' "$run/cells_6_final.txt" > "$run/cells_supply.txt" \
  || fail "kit rails off the grid in 6_final; see $run/cells_supply.txt"

# Physical-only cells must hold no device, because the SPICE sequencer has none.
kit_spice=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
awk '$1 == "physical" { count[$3]++ } END { for (master in count) print master, count[master] }' \
  "$run/cells_6_final.txt" | sort > "$run/cells_physical.txt"
while read -r master count; do
  devices=$(awk -v cell="$master" '
      tolower($1) == ".subckt" && $2 == cell { inside = 1; found = 1; next }
      inside && tolower($1) == ".ends" { inside = 0 }
      inside && NF && $1 !~ /^[*+]/ { devices++ }
      END { if (!found) exit 1; print devices + 0 }' "$kit_spice") \
    || fail "the kit SPICE has no $master"
  (( devices == 0 )) || fail "6_final places $count $master, whose $devices devices the SPICE sequencer lacks"
done < "$run/cells_physical.txt"

# ============================================================================
# the routed netlist is the SPICE sequencer
# ============================================================================
[ -s "$seq_spice" ] || fail "no $seq_spice"
seq_ports=$(awk 'tolower($1) == ".subckt" { $1 = ""; $2 = ""; print; exit }' "$seq_spice")
[ -n "$seq_ports" ] || fail "$seq_spice has no .subckt line"
yosys -q -p "read_liberty -lib $kit_lib; read_verilog $results/6_final.v; write_json $run/routed_seq.json" \
  -l "$run/routed_seq.log" > /dev/null || fail "reading 6_final.v failed; see $run/routed_seq.log"
python3 "$root/tools/v2spice.py" "$run/routed_seq.json" --top iguram_seq --cells "$kit_spice" \
  --ports "$seq_ports" --source "$results/6_final.v" --script flow/run.sh --output "$run/routed_seq.spice" \
  || fail "converting 6_final.v to SPICE failed"
# The first lines name each file's source, so they are left out.
diff <(tail -n +2 "$seq_spice") <(tail -n +2 "$run/routed_seq.spice") > "$run/routed_seq.diff" \
  || fail "spice/iguram_seq.spice is not the routed netlist; see $run/routed_seq.diff"

# ============================================================================
# slack at each corner with its own Liberty and RC
# ============================================================================
slack() {
  local corner=$1 rc=$2 lib
  lib=$(orfs -s "print-${corner^^}_LIB_FILES" | sed -n "s/^${corner^^}_LIB_FILES: //p")
  [ -f "$lib" ] || fail "no single Liberty file for the $corner corner ('$lib')"

  FLOW_ODB=$results/6_final.odb FLOW_LIB=$lib FLOW_RC_RULES=$rc_rules.$rc.calibre \
  FLOW_SDC=$root/flow/constraint.sdc FLOW_REPORT=$run/slack_$corner.rpt \
    openroad -no_splash -exit "$root/flow/slack.tcl" > "$run/slack_$corner.log" 2>&1 \
    || fail "timing at the $corner corner failed; see $run/slack_$corner.log"
}
slack slow max
slack fast min

# ============================================================================
# figures
# ============================================================================
python3 "$root/flow/figures.py" "$run"
