#!/bin/bash
# The worst parked leakage that the study's table reports (scripts/compare.tcl: the gate's
# and each bin-edge variant's) is the greatest of the parked states, not the least: the
# bench results of one kit gate and one of our gates at one corner, copied from the build,
# with the gate's two parked states set to unequal figures in one order and then in the
# other (and the same for a variant), must give the greater figure in both orders.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
corner=tt_025C_1v80
kit=sky130_fd_sc_hd__dlclkp_1
gate=sky130_fcg_sc_hd__icgtg_1
run=$root/build/tests/compare_worst
rm -rf "$run"
make -s --no-print-directory -k "build/$kit/bench.$corner.txt" "build/$gate/bench.$corner.txt" > /dev/null 2>&1 \
  || { echo "compare_worst: FAIL the bench results of $kit and $gate at $corner could not be made"; exit 1; }
fail=0
# $1 order name, $2 $3: the gate's !CLK&!GATE and !CLK&GATE totals (pW), $4 $5: its first
# variant's
one() {
  local d=$run/$1 c
  for c in $kit $gate; do
    mkdir -p "$d/$c/edges.$corner"
    cp "build/$c/bench.$corner.txt" "$d/$c/"; cp "build/$c/edges.$corner/edges.txt" "$d/$c/edges.$corner/"
  done
  local v
  v=$(awk '$1=="variant"{print $2; exit}' "$d/$gate/edges.$corner/edges.txt")
  [ -n "$v" ] || { echo "compare_worst: FAIL $gate has no bin-edge variant at $corner"; return 1; }
  awk -v a="$2" -v b="$3" -v va="$4" -v vb="$5" -v v="$v" '
    $1=="leak" && $2=="!CLK&!GATE" {$6=a*1e-12}
    $1=="leak" && $2=="!CLK&GATE"  {$6=b*1e-12}
    $1=="vleak" && $2==v && $3=="!CLK&!GATE" {$7=va*1e-12}
    $1=="vleak" && $2==v && $3=="!CLK&GATE"  {$7=vb*1e-12}
    {print}' "build/$gate/bench.$corner.txt" > "$d/$gate/bench.$corner.txt"
  tclsh scripts/compare.tcl "$d" "$d/out" "$kit $gate" "$corner" "cells/icgtg/$gate.lef" \
    "$PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef" > "$d/compare.log" 2>&1 \
    || { echo "compare_worst: FAIL compare.tcl on the $1 order: $(tail -1 "$d/compare.log")"; return 1; }
  local worst edge
  worst=$(grep '^| parked leakage, worst state (pW) |' "$d/out/compare.md" | awk -F'|' '{print $4}' | awk '{print $1}')
  edge=$(grep "^| \`icgtg_1\` |" "$d/out/compare.md" | head -1 | awk -F'|' '{print $4}')
  echo "$worst|$edge"
}
ab=$(one ab 100 200 300 400) || { echo "$ab"; exit 1; }
ba=$(one ba 200 100 400 300) || { echo "$ba"; exit 1; }
for got in "$ab" "$ba"; do
  worst=${got%%|*}; edge=${got#*|}
  first=$(awk -F' / ' '{print $1+0}' <<<"$edge"); minus=$(awk -F' / ' '{print $2+0}' <<<"$edge")
  if [ "$worst" != 200.0 ] || [ "$first" != 200 ]; then
    echo "compare_worst: the gate's worst parked leakage reads '$worst' / '$first' pW, not the greater 200"; fail=1
  fi
  if [ "$minus" != 400 ]; then
    echo "compare_worst: the variant's worst parked leakage reads '$minus' pW, not the greater 400"; fail=1
  fi
done
[ $fail -eq 0 ] && echo "compare_worst: PASS the greater parked state is reported in both orders (gate 200 pW of 100/200, variant 400 of 300/400)" \
  || echo "compare_worst: FAIL (above)"
exit $fail
