#!/usr/bin/env bash
# Netlist one xschem cell to build/netlist
set -euo pipefail
cell=$1
out=${2:-build/netlist}
mkdir -p "$out" "${HOME:-/tmp}/.xschem"
export PDK=ihp-sg13g2
xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile xschem/xschemrc -o "$out" "xschem/$cell.sch" > "$out/$cell.log" 2>&1
if grep -q "IS MISSING" "$out/$cell.spice"; then
    echo "$cell: symbols missing in the netlist" >&2
    grep "IS MISSING" "$out/$cell.spice" >&2
    exit 1
fi
grep -q "^\*\*\.subckt $cell " "$out/$cell.spice" || { echo "$cell: no subcircuit in the netlist" >&2; exit 1; }
echo "netlisted $cell"
