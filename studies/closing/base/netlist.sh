#!/usr/bin/env bash
# Base floating resistor netlist
#
# Usage: studies/closing/base/netlist.sh
# Writes studies/closing/base/build/floating_resistor.spice, the cell alone in the kit's LVS format.
set -euo pipefail

root=$(git -C "$(dirname "$0")" rev-parse --show-toplevel)
here=studies/closing/base
cd "$root"

# Netlist the base as the Makefile netlists the cell. xschem exits 0 even when
# a symbol is missing, so its log and netlist are searched too.
echo "== netlist $here/floating_resistor.sch"
mkdir -p "$here/build"
out=$here/build/floating_resistor.spice
log=$here/build/floating_resistor.log
rm -f "$out" "$out.tmp"

# give xschem a home of its own, as the Makefile does
mkdir -p "$here/build/xschem_home/.xschem"
if ! HOME="$root/$here/build/xschem_home" xschem -n -s -q -x --pipe --rcfile "$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc" \
  --tcl "set bespice_listen_port {}; append XSCHEM_LIBRARY_PATH :$root/$here; set lvs_netlist 1" \
  -o "$root/$here/build" -N floating_resistor.spice.tmp "$here/floating_resistor.sch" > "$log" 2>&1; then
  cat "$log"
  echo "xschem failed on $here/floating_resistor.sch"
  rm -f "$out.tmp"
  exit 1
fi
if grep -E 'not found|Error' "$log" || grep 'IS MISSING' "$out.tmp" \
   || ! grep -q '^\.end' "$out.tmp" 2>/dev/null; then
  echo "xschem could not netlist the base (log in $log)"
  rm -f "$out.tmp"
  exit 1
fi
mv "$out.tmp" "$out"
echo "   $(grep -c '^X' "$out") devices in $out"
