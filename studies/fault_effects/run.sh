#!/usr/bin/env bash
# Fault effects on the schematic
# Plants each circuit fault of tests/faults in a copy of the project and runs
# the offset and ports benches on the nominal schematic at every corner, beside
# the clean design, to show which row each fault moves and by how much.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

for fault in ${FAULTS:-clean m1_widened mirror_missized}; do
  echo "== $fault"
  copy="$work/$fault"
  mkdir -p "$copy"
  git -C "$root" archive HEAD | tar -x -C "$copy"
  if [ "$fault" != clean ]; then
    patch -s -p1 -d "$copy" < "$root/tests/faults/$fault.patch"
  fi
  make -s -C "$copy" netlists > "$work/$fault.make.log" 2>&1 || { cat "$work/$fault.make.log"; exit 1; }
  for bench in offset ports; do
    (cd "$copy" && signoff sim signoff/floating_resistor.toml "$bench" --schematic --samples 0) \
      | grep -E "^$bench (tt|ss|ff|sf|fs):" | sed -E "s/setting_[^,]*, //g"
  done
done
