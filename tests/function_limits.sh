#!/bin/bash
# Limit cases of the function test (scripts/function_test.tcl): a GCLK sample is 1 above 90%
# of VDD and 0 below 10%, and between lines GCLK must stay within 10% of VDD of its rail.
# Each case wraps the cell's extracted netlist so that GCLK = a*VPWR + b*GCLK(cell):
#   high level at 0.895 VDD (just past) must fail, at 0.905 VDD (just inside) must pass;
#   low level at 0.105 VDD must fail, at 0.095 VDD must pass; the unwrapped cell passes.
# Usage: tests/function_limits.sh [CORNER]   (every cell of the Makefile's CELLS)
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
corner=${1:-tt_025C_1v80}
cells=$(make -s --no-print-directory list-cells)
fail=0
run=build/tests/function_limits
rm -rf "$run"; mkdir -p "$run"
for cell in $cells; do
  make -s --no-print-directory "build/$cell/rc.spice" || { echo "function_limits: no netlist of $cell"; fail=1; continue; }
  base=${cell#sky130_fcg_sc_hd__}; base=${base%%_*}
  # case: a b verdict what
  while read -r name a b want what; do
    d=$run/$cell/$name; mkdir -p "$d"
    net=build/$cell/rc.spice
    if [ "$name" != cell ]; then
      net=$d/wrapped.spice
      # inside the cell's own .subckt (the latch node keeps its name for the noise pulses):
      # the cell's output renamed gclk_core, and the GCLK port driven by the level map
      sed -e "/^\.subckt $cell /,/^\.ends/{/^\.subckt/!s/\bGCLK\b/gclk_core/g}" \
          -e "/^\.subckt $cell /,/^\.ends/{/^\.ends/i bgclk GCLK VGND v = $a*v(VPWR,VGND) + $b*v(gclk_core,VGND)
}" "build/$cell/rc.spice" > "$net"
      grep -q gclk_core "$net" || { echo "function_limits: $cell has no GCLK to wrap"; fail=1; continue; }
    fi
    tclsh scripts/function_test.tcl "$cell" "$corner" "$net" "$d/run" -v "cells/$base/$cell.v" > "$d/func.log" 2>&1 &
    echo "$name $want $what" > "$d/case"
  done <<'CASES'
cell      0     1     pass the cell as drawn
high0895  0     0.895 fail high level 0.895 VDD
high0905  0     0.905 pass high level 0.905 VDD
low0105   0.105 0.895 fail low level 0.105 VDD
low0095   0.095 0.905 pass low level 0.095 VDD
CASES
  wait
  for c in "$run/$cell"/*/case; do
    read -r name want what < "$c"
    v=$(scripts/verdict.sh "$(dirname "$c")/func.log"); got=$([ $? -eq 0 ] && echo pass || echo fail)
    if [ "$got" = "$want" ]; then echo "function_limits: $cell $what: $got as wanted ($v)" | cut -c1-200
    else echo "function_limits: $cell $what: $got, wanted $want ($v)"; fail=1; fi
  done
done
exit $fail
