#!/bin/sh
# Exports the LVS netlist of one cell from its xschem schematic (the source of truth).
# Usage: scripts/xschem_netlist.sh CELL.sch OUT.spice
set -e
sch=$(realpath "$1"); out=$2
cell=$(basename "$sch" .sch)
[ -r "$sch" ] || { echo "xschem_netlist: no schematic $1" >&2; exit 2; }
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT
# A HOME of its own with ~/.xschem made: with an empty HOME, xschem runs started together
# race to create it and some exit 1 without a netlist.
export HOME="$tmp/home"
mkdir -p "$HOME/.xschem"
# lvs_netlist/top_subckt: a bare .subckt with the kit's device names, as netgen wants.
xschem -n -s -q -x --rcfile "$PDK_ROOT/${PDK:-sky130A}/libs.tech/xschem/xschemrc" \
  --tcl "set lvs_netlist 1; set top_subckt 1; set undo_type memory" -o "$tmp" "$sch" > "$tmp/log" 2>&1 || {
  cat "$tmp/log" >&2; echo "xschem_netlist: xschem failed on $sch" >&2; exit 1; }
grep -q "^\.subckt $cell " "$tmp/$cell.spice" || {
  echo "xschem_netlist: $tmp/$cell.spice has no .subckt $cell" >&2; exit 1; }
# Drop the sch_path comment: it holds a machine path.
grep -v '^\*\* sch_path' "$tmp/$cell.spice" > "$out"
