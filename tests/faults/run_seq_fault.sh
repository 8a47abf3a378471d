#!/usr/bin/env bash
# Planted sequencer fault outside CI
# usage: tests/faults/run_seq_fault.sh PATCH
# Plants the patch in a copy of the project, runs seq_bench there through signoff sim and
# exits 0 only when the bench counts at least one failure.
set -euo pipefail
patch_file=$1
root=$(git rev-parse --show-toplevel)
copy="$root/build/faults/$(basename "$patch_file" .patch)"

# Copy the tracked project and its built netlists
echo "fault: planting $(basename "$patch_file") in $copy"
rm -rf "$copy" && mkdir -p "$copy/build"
(cd "$root" && git ls-files -z | xargs -0 cp --parents -t "$copy")
for folder in netlist layout; do
  [ -d "$root/build/$folder" ] || { echo "fault: build/$folder is missing, run make netlists layout"; exit 1; }
  cp -r "$root/build/$folder" "$copy/build/"
done
(cd "$copy" && git apply "$root/$patch_file")

# Run the bench in the copy
log="$copy/fault.log"
(cd "$copy" && signoff sim signoff/sitcrl.toml seq_bench --corner typical) | tee "$log"

# A count that was not printed is no catch.
value=$(grep -Eo '(^|[ ,])failures=[0-9]+' "$log" | head -n 1 | cut -d= -f2)
if [ -z "$value" ]; then
  echo "fault: undecided, failures was not printed (a crash is no catch)"
  exit 1
elif [ "$value" -gt 0 ]; then
  echo "fault: caught, failures = $value"
else
  echo "fault: NOT caught, failures = 0"
  exit 1
fi
