#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow
# usage: flow/seq_flow.sh [run|report]
# run (the default) makes the block in $SEQ_FLOW_OUT (default build/seq_flow) and times it;
# report times the block that the build made, without running the flow again.

set -euo pipefail
mode=${1:-run}
case $mode in
  run|report) ;;
  *) echo "seq_flow: unknown mode $mode, expected run or report" >&2; exit 1 ;;
esac

# Check the tools and the kit
for variable in FLOW_HOME PDK_ROOT; do
  if [ -z "${!variable:-}" ]; then
    echo "seq_flow: $variable is not set" >&2
    exit 1
  fi
done
command -v openroad >/dev/null || { echo "seq_flow: openroad is not on PATH" >&2; exit 1; }

# Place every output under build
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
out=${SEQ_FLOW_OUT:-$root/build/seq_flow}
kit_lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export SLOW_LIB_FILE=$kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILE=$kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SEQ_RESULTS_DIR=$out/results
flow_make=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES=2
  WORK_HOME="$out" RESULTS_DIR="$out/results" LOG_DIR="$out/logs"
  REPORTS_DIR="$out/reports" OBJECTS_DIR="$out/objects")

if [ "$mode" = run ]; then
  # Start from an empty folder
  # A stale result from an earlier run must never be read as this run's.
  rm -rf "$out"
  mkdir -p "$out"

  # Run the stages one at a time
  for stage in synth floorplan place cts route finish; do
    echo "seq_flow: stage $stage"
    if ! "${flow_make[@]}" "$stage" >>"$out/make.log" 2>&1; then
      tail -n 20 "$out/make.log" >&2
      echo "seq_flow: stage $stage failed, log in $out/make.log" >&2
      exit 1
    fi
  done
else
  # Refuse a block older than its sources
  # The route's violation report is empty when the route is clean.
  for file in "$out/results/6_final.odb" "$out/logs/5_2_route.json"; do
    [ -s "$file" ] || { echo "seq_flow: missing $file; run make all" >&2; exit 1; }
  done
  [ -e "$out/reports/5_route_drc.rpt" ] || { echo "seq_flow: missing $out/reports/5_route_drc.rpt; run make all" >&2; exit 1; }
  # The script's own report part can change without the block; the block's sources can't.
  for source in rtl/sitcrl_seq.sv flow/*.mk flow/*.tcl flow/*.sdc; do
    if [ "$source" -nt "$out/results/6_final.odb" ]; then
      echo "seq_flow: $source is newer than the built block; run make all" >&2
      exit 1
    fi
  done
  echo "seq_flow: reporting the block in $out"
fi

# Time the final layout at both corners
echo "seq_flow: timing the final layout"
# The report goes to the sign-off run's folder when there is one, so the build is only read.
log_dir=${SIGNOFF_DIR:-$out}
if ! openroad -no_init -threads 1 -exit "$root/flow/seq_timing.tcl" >"$log_dir/timing.log" 2>&1; then
  tail -n 20 "$log_dir/timing.log" >&2
  echo "seq_flow: timing failed, log in $log_dir/timing.log" >&2
  exit 1
fi
grep '^seq_flow: ' "$log_dir/timing.log" || true

# Read the three figures together
# A figure that can't be read stops the script before any is printed.
figures=$("${PYTHON:-python3}" -m sitcrl_sim.flow_figures "$log_dir/timing.log" \
  "$out/logs/5_2_route.json" "$out/reports/5_route_drc.rpt") || {
  echo "seq_flow: figures unread" >&2
  exit 1
}
echo "$figures"
