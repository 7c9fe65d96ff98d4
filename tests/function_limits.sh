#!/bin/bash
# Limit cases of the function test (scripts/function_test.tcl): a GCLK sample is 1 above 90%
# of VDD and 0 below 10%, and between lines GCLK must stay within 10% of VDD of its rail.
# Each case wraps the cell's extracted netlist so that GCLK = a*VPWR + b*GCLK(cell):
#   high level at 0.895 VDD (just past) must fail, at 0.905 VDD (just inside) must pass;
#   low level at 0.105 VDD must fail, at 0.095 VDD must pass; the unwrapped cell passes.
# A fail must be a GCLK sample read as neither 0 nor 1 (X) where the Verilog model gives the
# level the case moved, at that level (within 0.005 VDD); a pass must name the cell and
# corner. Any other end (a crash, ngspice not finishing, no verdict) is a miss.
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
  # case: a b verdict, the Verilog value and level (in VDD) of the failing sample, what
  while read -r name a b want exp level what; do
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
    echo "$name $want $exp $level $what" > "$d/case"
  done <<'CASES'
cell      0     1     pass - -     the cell as drawn
high0895  0     0.895 fail 1 0.895 high level 0.895 VDD
high0905  0     0.905 pass - -     high level 0.905 VDD
low0105   0.105 0.895 fail 0 0.105 low level 0.105 VDD
low0095   0.095 0.905 pass - -     low level 0.095 VDD
CASES
  wait
  # the supply of the corner, from its name (tt_025C_1v80: 1.80 V)
  vdd=$(sed -n 's/.*_\([0-9]\)v\([0-9]*\)$/\1.\2/p' <<<"$corner")
  [ -n "$vdd" ] || { echo "function_limits: no supply in the corner name $corner"; exit 1; }
  for c in "$run/$cell"/*/case; do
    read -r name want exp level what < "$c"
    v=$(scripts/verdict.sh "$(dirname "$c")/func.log"); got=$([ $? -eq 0 ] && echo pass || echo fail)
    why=0
    if [ "$want" = pass ]; then [[ $v =~ ^function_test:\ PASS\ $cell\ $corner:\  ]] && why=1
    elif [[ $v =~ ^function_test:\ FAIL\ sample\ [0-9]+\ at\ [0-9.]+\ ns:\ SPICE\ GCLK\ (-?[0-9.]+)\ V\ \(X\),\ Verilog\ $exp$ ]]; then
      awk -v g="${BASH_REMATCH[1]}" -v vdd="$vdd" -v l="$level" 'BEGIN { d = g / vdd - l; exit !(d < 0.005 && d > -0.005) }' && why=1
    fi
    if [ "$got" = "$want" ] && [ $why -eq 1 ]; then echo "function_limits: $cell $what: $got as wanted ($v)" | cut -c1-200
    elif [ "$got" = "$want" ]; then echo "function_limits: $cell $what: $got, but not for its reason ($v)"; fail=1
    else echo "function_limits: $cell $what: $got, wanted $want ($v)"; fail=1; fi
  done
done
exit $fail
