#!/usr/bin/env bash
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
cd "$root"

# Work folder: the argument, else the signoff run folder, else build/flow
work="${1:-${SIGNOFF_DIR:+$SIGNOFF_DIR/flow}}"
work="$(realpath -m "${work:-build/flow}")"

# TOOLS AND INPUTS
for tool in make openroad yosys klayout python3; do
  command -v "$tool" >/dev/null || { echo "error: $tool is not installed" >&2; exit 1; }
done
: "${FLOW_HOME:?error: FLOW_HOME is not set}"
: "${PDK_ROOT:?error: PDK_ROOT is not set}"
test -f "$FLOW_HOME/Makefile" || { echo "error: no OpenROAD flow in $FLOW_HOME" >&2; exit 1; }

# The flow runs afresh every time, so that no stale result is read.
mkdir -p "$work"
rm -rf "$work"/{logs,objects,reports,results} "$work"/flow.log "$work"/timing.log "$work"/timing.txt

# STOCK FLOW
flow_args=(-C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1
  ARNSTAGE_ROOT="$root")
if ! make "${flow_args[@]}" finish >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "error: the OpenROAD flow failed, see $work/flow.log" >&2
  exit 1
fi

# SIGN-OFF TIMING
if ! make "${flow_args[@]}" TIMING_REPORT="$work/timing.txt" \
  --no-print-directory -s run RUN_SCRIPT="$root/flow/timing.tcl" >"$work/timing.log" 2>&1; then
  tail -n 30 "$work/timing.log" >&2
  echo "error: timing of the routed block failed, see $work/timing.log" >&2
  exit 1
fi

python3 -m arnstage.flow "$work"
