#!/bin/bash
# Limit cases of the arc re-simulation (scripts/arc_check.tcl: the CLK->GCLK cell_rise table
# entry against a fresh ngspice run, within 5% or 2 ps): the table of a copy of the committed
# Liberty scaled by 1.06 and 0.94 (just past, either way) must fail, by 1.04 and 0.96 (just
# inside) must pass, and the committed table passes. A fail must be the mismatch of this
# cell's arc at this corner with the table on the side it was scaled to (above the
# simulation at 1.06, below at 0.94); a pass must name the cell and corner. Any other end
# (a crash, no delay measured, no verdict) is a miss.
# Usage: tests/arc_limits.sh [CORNER]   (every cell of the Makefile's CELLS)
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
corner=${1:-tt_025C_1v80}
lib=lib/sky130_fcg_sc_hd__$corner.lib
[ -r "$lib" ] || { echo "arc_limits: no Liberty $lib"; exit 1; }
fail=0
run=build/tests/arc_limits
rm -rf "$run"
for cell in $(make -s --no-print-directory list-cells); do
  make -s --no-print-directory "build/$cell/rc.spice" || { echo "arc_limits: no netlist of $cell"; fail=1; continue; }
  for c in 1:pass 1.06:fail 0.94:fail 1.04:pass 0.96:pass; do
    f=${c%:*}; d=$run/$cell/$f; mkdir -p "$d"
    cp "$lib" "$d/cell.lib"
    [ "$f" = 1 ] || tclsh tests/liberty_edit.tcl "$d/cell.lib" scale cell_rise "$f" || { fail=1; continue; }
    tclsh scripts/arc_check.tcl "$cell" "$corner" "build/$cell/rc.spice" "$d/cell.lib" "$d/run" > "$d/arc.log" 2>&1 &
  done
  wait
  for c in 1:pass 1.06:fail 0.94:fail 1.04:pass 0.96:pass; do
    f=${c%:*}; want=${c#*:}
    v=$(scripts/verdict.sh "$run/$cell/$f/arc.log"); got=$([ $? -eq 0 ] && echo pass || echo fail)
    arc="$cell $corner CLK->GCLK rise at slew [0-9.]+ ns, load [0-9.]+ pF: table ([0-9.]+) ns, simulated ([0-9.]+) ns \(limit [0-9.]+\)"
    why=0
    if [ "$want" = pass ]; then [[ $v =~ ^arc_check:\ PASS\ $arc$ ]] && why=1
    elif [[ $v =~ ^arc_check:\ FAIL\ MISMATCH\ $arc$ ]]; then
      # the table on the side it was scaled to
      awk -v t="${BASH_REMATCH[1]}" -v s="${BASH_REMATCH[2]}" -v f="$f" 'BEGIN { exit !((f > 1) ? t > s : t < s) }' && why=1
    fi
    if [ "$got" = "$want" ] && [ $why -eq 1 ]; then echo "arc_limits: $cell table x$f: $got as wanted ($v)" | cut -c1-220
    elif [ "$got" = "$want" ]; then echo "arc_limits: $cell table x$f: $got, but not for its reason ($v)"; fail=1
    else echo "arc_limits: $cell table x$f: $got, wanted $want ($v)"; fail=1; fi
  done
done
exit $fail
