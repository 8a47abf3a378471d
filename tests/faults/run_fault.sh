#!/usr/bin/env bash
# Planted-fault run outside CI
# usage: tests/faults/run_fault.sh PATCH BENCH CORNER ROW
set -euo pipefail
patch_file=$1 bench=$2 corner=$3 row=$4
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

# the fault is caught when its row is missed or cannot be measured
if grep -Eq "^row $row, (missed|not measured)" "$log"; then
  echo "fault: caught, row $row fails"
else
  echo "fault: NOT caught, row $row still passes"
  exit 1
fi
