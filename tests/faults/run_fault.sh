#!/usr/bin/env bash
# Planted-fault run outside CI
# usage: tests/faults/run_fault.sh PATCH BENCH CORNER FIGURE LEAST
set -euo pipefail
patch_file=$1 bench=$2 corner=$3 figure=$4 least=$5
root=$(git rev-parse --show-toplevel)
copy="$root/build/faults/$(basename "$patch_file" .patch)"

# copy the tracked project and plant the fault
echo "fault: planting $(basename "$patch_file") in $copy"
rm -rf "$copy" && mkdir -p "$copy"
(cd "$root" && git ls-files -z | xargs -0 cp --parents -t "$copy")
(cd "$copy" && patch -p1 --quiet < "$root/$patch_file")

# build and run the one bench at one corner, nominal sample only
(cd "$copy" && make -s all >/dev/null)
log="$copy/fault.log"
(cd "$copy" && signoff sim signoff/sitcrl.toml "$bench" --corner "$corner" --samples 0) | tee "$log"

# The nominal sample prints its figures but judges no row, so compare the figure here.
value=$(grep -Eo "(^|[ ,])$figure=[-0-9.e+]+" "$log" | head -n 1 | cut -d= -f2)
if [ -z "$value" ]; then
  echo "fault: undecided, $figure was not printed (a crash is no catch)"
  exit 1
elif python3 -c "import sys; sys.exit(0 if float('$value') < $least else 1)"; then
  echo "fault: caught, $figure = $value, below $least"
else
  echo "fault: NOT caught, $figure = $value, at least $least"
  exit 1
fi
