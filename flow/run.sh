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
# stock flow, from a clean run folder
# ============================================================================
rm -rf "$run"/{logs,objects,reports,results} "$run"/line_* "$run"/slack_*
if ! orfs > "$run/flow.log" 2>&1; then
  tail -20 "$run/flow.log" >&2
  fail "the ORFS flow failed; see $run/flow.log"
fi
[ -s "$results/6_final.odb" ] || fail "the flow wrote no 6_final.odb"

# ============================================================================
# delay line as synthesised
# ============================================================================
for stage in 1_synth 6_final; do
  LINE_ODB=$results/$stage.odb LINE_LIST=$run/line_$stage.txt \
    openroad -no_splash -exit "$root/flow/line.tcl" > "$run/line_$stage.log" 2>&1 \
    || fail "listing the delay line of $stage failed; see $run/line_$stage.log"
done
diff "$run/line_1_synth.txt" "$run/line_6_final.txt" > "$run/line.diff" \
  || fail "the delay line differs from synthesis; see $run/line.diff"

# the same cells in the written netlist
while read -r name master; do
  grep -qF " $master \\${name//\\/} " "$results/6_final.v" \
    || fail "6_final.v has no $master ${name//\\/}"
done < <(grep -v ' : ' "$run/line_1_synth.txt")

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
