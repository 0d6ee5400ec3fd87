#!/usr/bin/env bash
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
cd "$root"

# Routed block of an earlier make flow: the argument, else build/flow
work="$(realpath -m "${1:-build/flow}")"
results="$work/results/sky130hd/encoder/base"

# TOOLS AND INPUTS
for tool in make openroad iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "error: $tool is not installed" >&2; exit 1; }
done
: "${FLOW_HOME:?error: FLOW_HOME is not set}"
: "${PDK_ROOT:?error: PDK_ROOT is not set}"
for file in 6_final.odb 6_final.spef 6_final.v; do
  test -s "$results/$file" || { echo "error: no $results/$file, run make flow first" >&2; exit 1; }
done
cells="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
test -s "$cells/sky130_fd_sc_hd.v" || { echo "error: no cell models in $cells" >&2; exit 1; }

gate="$work/gate_level"
rm -rf "$gate"
mkdir -p "$gate"

# SDF
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 \
  ARNSTAGE_ROOT="$root" SDF_DIR="$gate" --no-print-directory -s run RUN_SCRIPT="$root/flow/sdf.tcl" \
  >"$gate/sdf.log" 2>&1; then
  tail -n 30 "$gate/sdf.log" >&2
  echo "error: writing the SDF failed, see $gate/sdf.log" >&2
  exit 1
fi

# NETLIST AND BENCH
# The cells' own timing models, not their FUNCTIONAL forms, so that the SDF has paths to annotate.
# -Tmax picks the late delays from the SDF too, because Icarus ignores the selection in $sdf_annotate.
iverilog -g2012 -gspecify -ginterconnect -Tmax -Wno-timescale -s encoder_gate_tb -o "$gate/encoder_gate_tb.vvp" \
  "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$results/6_final.v" \
  benches/logic/encoder_gate_tb.sv >"$gate/compile.log" 2>&1 || {
  tail -n 30 "$gate/compile.log" >&2
  echo "error: the netlist did not compile, see $gate/compile.log" >&2
  exit 1
}

# SWEEP AT EACH CORNER
status=0
for corner in slow cold fast; do
  written="$gate/encoder_$corner.sdf"
  test -s "$written" || { echo "error: no $written" >&2; exit 1; }

  # Icarus can't annotate a wire to or from a port of the top module, so those few picoseconds are
  # dropped and their largest is printed.
  sdf="$gate/encoder_${corner}_cells.sdf"
  : >"$gate/dropped_$corner.txt"
  awk -v dropped="$gate/dropped_$corner.txt" '
    $1 == "(INTERCONNECT" && ($2 !~ /\// || $3 !~ /\//) { print $4, $5 >dropped; next }
    { print }' "$written" >"$sdf"
  largest="$(tr -d '()' <"$gate/dropped_$corner.txt" | tr ': ' '\n\n' | sort -g | tail -n 1)"
  echo "$corner: $(wc -l <"$gate/dropped_$corner.txt") port wires dropped, the largest ${largest:-0} ns"
  log="$gate/encoder_gate_tb_$corner.log"
  vvp -n "$gate/encoder_gate_tb.vvp" +sdf="$sdf" >"$log" 2>&1 || {
    tail -n 30 "$log" >&2
    echo "error: the bench failed at $corner, see $log" >&2
    exit 1
  }
  if grep -q 'SDF ERROR\|VPI error\|Error:\|Unable to open' "$log"; then
    grep 'SDF ERROR\|VPI error\|Error:\|Unable to open' "$log" >&2
    echo "error: the SDF at $corner was not annotated, see $log" >&2
    exit 1
  fi
  count="$(sed -n 's/^disagreements = \([0-9][0-9]*\)$/\1/p' "$log")"
  test "$(grep -c '^disagreements = ' "$log")" -eq 1 && test -n "$count" ||
    { echo "error: $log gives no single disagreements figure" >&2; exit 1; }

  # Cells without their SDF delays switch in zero time.
  awk -F ' = ' '$1 == "clock_to_select_ns" && $2 + 0 > 0 { delayed = 1 } END { exit !delayed }' "$log" ||
    { echo "error: $log shows no select delay, so the SDF did not take hold" >&2; exit 1; }
  grep -v '^SDF WARNING\|^disagreements = ' "$log" | grep -v '\$finish called'
  echo "$corner disagreements = $count"
  test "$count" -eq 0 || status=1
done
exit "$status"
