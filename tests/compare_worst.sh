#!/bin/bash
# The worst and greatest values the study's tables report are the greatest, not the least,
# on unequal inputs in both orders:
# - compare.tcl: the worst parked leakage (the gate's, under each model set, and each
#   bin-edge variant's): the bench results of one kit gate and one of our gates at one
#   corner, copied from the build, with the gate's two parked states set to unequal
#   figures in one order and then in the other;
# - device_table.tcl: the size where the two model sets part most, a gate's worst parked
#   state and the transistors named as setting it, the transistor that dissipates most (sets
#   the floor) and the term of the split that takes most, on made-up device runs
#   (tests/cases/device_table/) with the figures exchanged.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
corner=tt_025C_1v80
kit=sky130_fd_sc_hd__dlclkp_1
gate=sky130_fcg_sc_hd__icgtg_1
set2=$(echo 'source scripts/kit.tcl; puts [kit::model_set second]' | tclsh) || { echo "compare_worst: FAIL no second model set"; exit 1; }
run=$root/build/tests/compare_worst
rm -rf "$run"
make -s --no-print-directory -k "build/$kit/bench.$corner.txt" "build/$gate/bench.$corner.txt" \
  "build/$kit/bench.$corner.$set2.txt" "build/$gate/bench.$corner.$set2.txt" > /dev/null 2>&1 \
  || { echo "compare_worst: FAIL the bench results of $kit and $gate at $corner could not be made"; exit 1; }
fail=0
# $1 order name, $2 $3: the gate's !CLK&!GATE and !CLK&GATE totals (pW), $4 $5: its first
# variant's, $6 $7: the gate's under the second set
one() {
  local d=$run/$1 c
  for c in $kit $gate; do
    mkdir -p "$d/$c/edges.$corner"
    cp "build/$c/bench.$corner.txt" "build/$c/bench.$corner.$set2.txt" "$d/$c/"; cp "build/$c/edges.$corner/edges.txt" "$d/$c/edges.$corner/"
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
  awk -v a="$6" -v b="$7" '
    $1=="leak" && $2=="!CLK&!GATE" {$6=a*1e-12}
    $1=="leak" && $2=="!CLK&GATE"  {$6=b*1e-12}
    {print}' "build/$gate/bench.$corner.$set2.txt" > "$d/$gate/bench.$corner.$set2.txt"
  tclsh scripts/compare.tcl "$d" "$d/out" "$kit $gate" "$corner" "cells/icgtg/$gate.lef" \
    "$PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef" > "$d/compare.log" 2>&1 \
    || { echo "compare_worst: FAIL compare.tcl on the $1 order: $(tail -1 "$d/compare.log")"; return 1; }
  local worst edge both
  worst=$(grep '^| parked leakage, worst state (pW) |' "$d/out/compare.md" | head -1 | awk -F'|' '{print $4}' | awk '{print $1}')
  edge=$(grep "^| \`icgtg_1\` |" "$d/out/compare.md" | head -1 | awk -F'|' '{print $4}')
  both=$(grep '^| parked leakage, worst state (pW) |' "$d/out/compare.md" | sed -n 2p | awk -F'|' '{print $4}' | awk '{print $1 "/" $3}')
  echo "$worst|$edge|$both"
}
ab=$(one ab 100 200 300 400 500 600) || { echo "$ab"; exit 1; }
ba=$(one ba 200 100 400 300 600 500) || { echo "$ba"; exit 1; }
for got in "$ab" "$ba"; do
  IFS='|' read -r worst edge both <<<"$got"
  first=$(awk -F' / ' '{print $1+0}' <<<"$edge"); minus=$(awk -F' / ' '{print $2+0}' <<<"$edge")
  if [ "$worst" != 200.0 ] || [ "$first" != 200 ]; then
    echo "compare_worst: the gate's worst parked leakage reads '$worst' / '$first' pW, not the greater 200"; fail=1
  fi
  if [ "$minus" != 400 ]; then
    echo "compare_worst: the variant's worst parked leakage reads '$minus' pW, not the greater 400"; fail=1
  fi
  if [ "$both" != 200.0/600.0 ]; then
    echo "compare_worst: the gate's worst parked leakage under both sets reads '$both' pW, not the greater 200.0/600.0"; fail=1
  fi
done

# device_table.tcl on made-up runs: tests/cases/device_table/<corner>.<set>/devices.txt, and
# the same with the figures exchanged (ab -> ba)
cases=tests/cases/device_table
table() {  # $1 order; the runs are in $run/$1/runs
  tclsh scripts/device_table.tcl "$run/$1/runs" "$run/$1" "$corner" > "$run/$1/table.log" 2>&1 \
    || { echo "compare_worst: FAIL device_table.tcl on the $1 order: $(tail -1 "$run/$1/table.log")"; return 1; }
  local parts setter goes
  parts=$(grep "^- $corner:" "$run/$1/devices.md")
  setter=$(grep '^| `gate_1` |' "$run/$1/devices.md" | grep 'pW:')
  goes=$(grep '^| `gate_1` |' "$run/$1/devices.md" | grep -v 'pW:' | head -1)
  printf '%s\n' "$parts" "$setter" "$goes"
}
for o in ab ba; do
  mkdir -p "$run/$o/runs"
  cp -r "$cases"/*.*/ "$run/$o/runs/"
done
# ba: the two sizes' currents and the two states' figures exchanged, in both runs; in the
# worst state X1's and X2's figures exchanged (device, size, nets and terms: the greater
# now first in the file and in netlist order), and every transistor's channel and junction
for f in "$run"/ba/runs/*/devices.txt; do
  awk '$1=="device" && $3=="0.42" {k=$5} $1=="device" && $3=="1" {m=$5} {l[NR]=$0} END {
         for (i = 1; i <= NR; i++) { $0 = l[i]
           if ($1=="device" && $3=="0.42") $5=m; else if ($1=="device" && $3=="1") $5=k
           if ($1=="parked" && $3=="!CLK&!GATE") $3="!CLK&GATE"; else if ($1=="parked" && $3=="!CLK&GATE") $3="!CLK&!GATE"
           if ($1=="dev" && $3=="!CLK&!GATE") $3="!CLK&GATE"; else if ($1=="dev" && $3=="!CLK&GATE") $3="!CLK&!GATE"
           if ($1=="dev" && $3=="!CLK&!GATE") { t=$11; $11=$12; $12=t; if ($4=="X1") a=i; if ($4=="X2") b=i }
           l[i]=$0 }
         split(l[a], x); split(l[b], y)
         for (j = 5; j <= 14; j++) { t=x[j]; x[j]=y[j]; y[j]=t }
         s=x[1]; for (j = 2; j <= 14; j++) s=s " " x[j]; l[a]=s
         s=y[1]; for (j = 2; j <= 14; j++) s=s " " y[j]; l[b]=s
         for (i = 1; i <= NR; i++) print l[i] }' "$f" > "$f.new" && mv "$f.new" "$f"
done
tab=$(table ab) || { echo "$tab"; exit 1; }
tba=$(table ba) || { echo "$tba"; exit 1; }
{ read -r pab; read -r sab; read -r gab; } <<<"$tab"
{ read -r pba; read -r sba; read -r gba; } <<<"$tba"
# ab: W 1 parts 10x (W 0.42 2x); ba: W 0.42 parts 10x
[[ $pab == *"W 1 L 0.15"*"10.00x"* ]] || { echo "compare_worst: ab: the sets part most at '$pab', not W 1 (10x)"; fail=1; }
[[ $pba == *"W 0.42 L 0.15"*"10.00x"* ]] || { echo "compare_worst: ba: the sets part most at '$pba', not W 0.42 (10x)"; fail=1; }
# ab: worst state !CLK&GATE (300 pW, X2 66.7%, X1 33.3%, X3 under 10%), each with its own
# split; ba: !CLK&!GATE, X1 66.7% and X2 33.3%, channel and junction exchanged
[[ $sab == *'!CLK&GATE 300.0 pW: X1 `nfet_01v8` '*'33.3% [ch 90.0, jn 10.0, isub 0.0]; X2 `pfet_01v8_hvt` '*'66.7% [ch 25.0, jn 15.0, GIDL 60.0] |'* ]] \
  || { echo "compare_worst: ab: the worst parked state reads '$sab'"; fail=1; }
[[ $sba == *'!CLK&!GATE 300.0 pW: X1 `pfet_01v8_hvt` '*'66.7% [ch 15.0, jn 25.0, GIDL 60.0]; X2 `nfet_01v8` '*'33.3% [ch 10.0, jn 90.0, isub 0.0] |'* ]] \
  || { echo "compare_worst: ba: the worst parked state reads '$sba'"; fail=1; }
# where the power goes (primary set): the floor is the transistor of 200 pW, not the one of
# 100; the term that takes most is channel (169 of 329 pW) in ab, junction in ba
want='| `gate_1` | tt_025C_1v80 | !CLK&GATE 300.0 pW | 51.4 / 12.2 / 36.5 | channel | X2 `pfet_01v8_hvt` 1/0.15 (g D, d/s C/VPWR) 66.7% [ch 25.0, jn 15.0, GIDL 60.0] |'
[ "$gab" == "$want" ] || { echo "compare_worst: ab: where the power goes reads '$gab', not '$want'"; fail=1; }
want='| `gate_1` | tt_025C_1v80 | !CLK&!GATE 300.0 pW | 12.2 / 51.4 / 36.5 | junction | X1 `pfet_01v8_hvt` 1/0.15 (g D, d/s C/VPWR) 66.7% [ch 15.0, jn 25.0, GIDL 60.0] |'
[ "$gba" == "$want" ] || { echo "compare_worst: ba: where the power goes reads '$gba', not '$want'"; fail=1; }
[ $fail -eq 0 ] && echo "compare_worst: PASS the greater figure is reported in both orders (gate 200 pW of 100/200, variant 400 of 300/400, second set 600 of 500/600; the sets part most at the 10x size of 2x/10x; the worst parked state 300 of 100/300 pW with the transistors of 10% or more; the floor the transistor of 200 of 100/200 pW; the term that takes most 169 of 40/169 pW)" \
  || echo "compare_worst: FAIL (above)"
exit $fail
