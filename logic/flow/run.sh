#!/usr/bin/env bash
# ==============================================================================
# run.sh    Yosys and the stock OpenROAD flow on licora_seq
# ==============================================================================
#
# usage: logic/flow/run.sh FOLDER    (NUM_CORES from the caller)

set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: $0 FOLDER" >&2
  exit 2
fi
: "${NUM_CORES:?NUM_CORES must be set by the caller}"
: "${FLOW_HOME:?FLOW_HOME must point at the stock OpenROAD flow}"

root=$(cd "$(dirname "$0")/../.." && pwd)
out=$(mkdir -p "$1" && cd "$1" && pwd)
case "$out/" in
  "$root"/build/*) ;;
  "$root"/*) echo "$0: $out lies in the source tree; use build/ or \$SIGNOFF_DIR" >&2; exit 2 ;;
esac
results=$out/results/ihp-sg13g2/licora_seq/base

# Flow, from a clean folder
rm -rf "$out/results" "$out/logs" "$out/reports" "$out/objects"
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/logic/flow/config.mk" LICORA_ROOT="$root" \
     WORK_HOME="$out" NUM_CORES="$NUM_CORES" finish > "$out/flow.log" 2>&1; then
  tail -n 40 "$out/flow.log" >&2
  echo "$0: the flow failed, log in $out/flow.log" >&2
  exit 1
fi
echo "flow_wall_s = $(( $(date +%s) - start ))" > "$out/time.rpt"

# An error in any step's log fails the run, whatever make returned
if grep -l '^\[ERROR' "$out"/logs/ihp-sg13g2/licora_seq/base/*.log > "$out/errors.txt"; then
  echo "$0: the flow logged errors in $(tr '\n' ' ' < "$out/errors.txt")" >&2
  exit 1
fi

# Routed design: clock load, cells and slack at each corner
RESULTS="$results" OUT="$out" openroad -exit -no_init -threads "$NUM_CORES" "$root/logic/flow/check.tcl" \
  > "$out/check.rpt" 2> "$out/check.err" || { cat "$out/check.err" "$out/check.rpt" >&2; exit 1; }

python3 "$root/logic/flow/flow_report.py" "$out"
