#!/usr/bin/env bash
# Sequencer bench in Icarus
# usage: tests/seq/run_seq_bench.sh [FOLDER]   (default $SIGNOFF_DIR, else build/seq_bench)
# The bench runs on the flow's routed netlist (build/seq/sitcrl_seq_routed.v, made by make all),
# or on the netlist that SEQ_NETLIST names.
# Exits non-zero when the bench can't be built or run, or prints no single failure count;
# the count itself is judged by the caller.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
out=${1:-${SIGNOFF_DIR:-$root/build/seq_bench}}
kit="${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
rtl="$root/rtl/sitcrl_seq.sv"
netlist=${SEQ_NETLIST:-$root/build/seq/sitcrl_seq_routed.v}
bench="$root/tests/seq/sitcrl_seq_tb.sv"
mkdir -p "$out"

# Check tools and sources
for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "seq_bench: $tool is not installed"; exit 1; }
done
for file in "$kit/sg13g2_stdcell.v" "$kit/sg13g2_udp.v" "$rtl" "$netlist" "$bench"; do
  [ -s "$file" ] || { echo "seq_bench: missing $file"; exit 1; }
done

# Refuse a netlist older than the RTL
# A stale netlist must never be judged as this RTL's.
if [ "$rtl" -nt "$netlist" ]; then
  echo "seq_bench: $netlist is older than $rtl; run make all"
  exit 1
fi
echo "seq_bench: gate-level netlist $netlist"

# Copy the kit cells that the netlist instantiates
# Icarus stops on the kit file's ifnone edge paths (in cells this netlist does not use), so only
# the instantiated cells are taken, each under the kit's own timescale.
cells=$(sed -n 's/^[[:space:]]*\(sg13g2_[a-z0-9_]*\)[[:space:]]\+[^[:space:](]\+[[:space:]]*(.*/\1/p' "$netlist" | sort -u)
[ -n "$cells" ] || { echo "seq_bench: no kit cell found in $netlist"; exit 1; }
: > "$out/kit_cells.v"
for cell in $cells; do
  awk -v name="$cell" '
    $1 == "module" && ($2 == name || $2 == name "(") { copy = 1; found = 1; print "`timescale 1ns/10ps" }
    copy { print }
    copy && /^[[:space:]]*endmodule/ { copy = 0 }
    END { exit found ? 0 : 1 }' "$kit/sg13g2_stdcell.v" >> "$out/kit_cells.v" \
    || { echo "seq_bench: kit cell $cell not in sg13g2_stdcell.v"; exit 1; }
done
echo "seq_bench: kit cells $(echo $cells)"

# Compile the bench
# -gspecify applies the kit's path delays; Icarus warns that it skips the timing checks.
if ! iverilog -g2012 -gspecify -o "$out/seq_bench.vvp" -s sitcrl_seq_tb \
     "$bench" "$netlist" "$out/kit_cells.v" "$kit/sg13g2_udp.v" > "$out/compile.log" 2>&1; then
  cat "$out/compile.log"
  echo "seq_bench: compile failed"
  exit 1
fi
echo "seq_bench: compiled, $(grep -c 'warning' "$out/compile.log" || true) warnings in $out/compile.log"

# Run it
# Bash's time keyword prints the CPU time of the run alone.
status=0
TIMEFORMAT="seq_bench: vvp CPU time %3U s user, %3S s system"
time vvp -n "$out/seq_bench.vvp" > "$out/seq_bench.log" 2>&1 || status=$?
cat "$out/seq_bench.log"
if [ "$status" -ne 0 ]; then
  echo "seq_bench: vvp exited with status $status"
  exit 1
fi

# Require one failure count
count=$(grep -cE '^failures = [0-9]+$' "$out/seq_bench.log" || true)
if [ "$count" -ne 1 ]; then
  echo "seq_bench: expected one line 'failures = N', found $count"
  exit 1
fi
