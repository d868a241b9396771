#!/usr/bin/env bash
# Rival floating resistor: netlist and benches
#
# Usage: studies/closing/rival/run.sh [BENCH ...] [-- SIGNOFF SIM OPTIONS]
# With no bench named, runs tune, hand, lin, op, offset, ports, ac, thd and tempco, one after the other.
set -euo pipefail

root=$(git -C "$(dirname "$0")" rev-parse --show-toplevel)
here=studies/closing/rival
cd "$root"

benches=()
while [[ $# -gt 0 && $1 != "--" ]]; do
  benches+=("$1")
  shift
done
[[ ${1:-} == "--" ]] && shift
[[ ${#benches[@]} -eq 0 ]] && benches=(tune hand lin op offset ports ac thd tempco)

# Make the benches' decks, which are the project's own
echo "== make netlists"
make --no-print-directory netlists

# Netlist the rival as the Makefile netlists the cell. xschem exits 0 even when
# a symbol is missing, so its log and netlist are searched too.
echo "== netlist $here/floating_resistor.sch"
mkdir -p "$here/build"
out=$here/build/floating_resistor.spice
rm -f "$out" "$out.tmp"
# give xschem a home of its own, as the Makefile does
mkdir -p "$here/build/xschem_home/.xschem"
HOME="$root/$here/build/xschem_home" xschem -n -s -q -x --pipe --rcfile "$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc" \
  --tcl "set bespice_listen_port {}; append XSCHEM_LIBRARY_PATH :$root/$here; set lvs_netlist 1" \
  -o "$root/$here/build" -N floating_resistor.spice.tmp "$here/floating_resistor.sch" \
  > "$here/build/floating_resistor.log" 2>&1
if grep -E 'not found|Error' "$here/build/floating_resistor.log" || grep -q 'IS MISSING' "$out.tmp" \
   || ! grep -q '^\.end' "$out.tmp"; then
  echo "xschem could not netlist the rival (log in $here/build/floating_resistor.log)"
  exit 1
fi
mv "$out.tmp" "$out"
echo "   $(grep -c '^X' "$out") devices in $out"

# Run each bench in its own folder; Monte Carlo benches run one at a time.
# signoff sim exits non-zero on a missed row, so every bench runs before the
# script fails.
status=0
for bench in "${benches[@]}"; do
  echo "== signoff sim $bench"
  start=$(date +%s)
  signoff sim "$here/floating_resistor.toml" "$bench" --schematic \
    --out "$here/build/signoff/$bench" "$@" || status=1
  echo "== $bench took $(( $(date +%s) - start )) s"
done
exit $status
