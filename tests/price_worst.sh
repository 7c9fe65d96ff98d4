#!/bin/bash
# The price list's worst values (scripts/price_section.tcl in compare.tcl) are the greatest,
# not the least, on unequal inputs in both orders: a point whose setup difference to the kit
# gate, CLK->GCLK ratio and CLK capacitance ratio are larger at one judged corner than at the
# other, and then the other way round; and a price list of two points whose ff leakage is
# exchanged. The bench results of dlclkp_1 and icglc_1 are copied from the build and edited.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
kit=sky130_fd_sc_hd__dlclkp_1
gate=sky130_fcg_sc_hd__icglc_1
corners="tt_025C_1v80 ss_100C_1v60 ff_100C_1v95"
set2=$(echo 'source scripts/kit.tcl; puts [kit::model_set second]' | tclsh) || { echo "price_worst: FAIL no second model set"; exit 1; }
run=$root/build/tests/price_worst
rm -rf "$run"
need=()
for c in $kit $gate; do for k in $corners; do need+=("build/$c/bench.$k.txt" "build/$c/bench.$k.$set2.txt" "build/$c/edges.$k/edges.txt"); done; done
make -s --no-print-directory -k "${need[@]}" > /dev/null 2>&1 \
  || { echo "price_worst: FAIL the bench results of $kit and $gate could not be made"; exit 1; }
fail=0
# $1 order; $2 $3: the point's GATE setup fall 0.15/0.15 minus the kit's at tt, ss (ps);
# $4 $5: its CLK->GCLK rise at 0.2 ns / 20 fF over the kit's at tt, ss; $6 $7: its CLK
# capacitance (GATE high) over the kit's at tt, ss; $8 $9: the ff leakage (pW, both parked
# states) of points a and b
one() {
  local d=$run/$1 c k
  for c in $kit $gate; do
    for k in $corners; do
      mkdir -p "$d/$c/edges.$k"
      cp "build/$c/bench.$k.txt" "build/$c/bench.$k.$set2.txt" "$d/$c/"; cp "build/$c/edges.$k/edges.txt" "$d/$c/edges.$k/"
    done
  done
  for p in a b; do
    mkdir -p "$d/price/$p"
    for k in $corners; do
      local ds dd dc lf
      case $k in tt*) ds=$2; dd=$4; dc=$6;; ss*) ds=$3; dd=$5; dc=$7;; *) ds=0; dd=1; dc=1;; esac
      lf=$([ $p = a ] && echo "$8" || echo "$9")
      awk -v ds="$ds" -v dd="$dd" -v dc="$dc" -v lf="$lf" -v k="$k" '
        FNR==NR { if ($1=="cons" && $2=="GATE" && $3=="setup" && $4=="fall" && $5=="0.15") ks=$7
                  if ($1=="delay" && $2=="0.2" && $3=="0.02") kd=$4
                  if ($1=="cap" && $2=="CLK" && $3=="GATE1") { kc1=$4; kc2=$5 }
                  next }
        $1=="cons" && $2=="GATE" && $3=="setup" && $4=="fall" && $5=="0.15" { $7=ks+ds*1e-12 }
        $1=="delay" && $2=="0.2" && $3=="0.02" { $4=kd*dd }
        $1=="cap" && $2=="CLK" && $3=="GATE1" { $4=kc1*dc; $5=kc2*dc }
        $1=="leak" && $2 ~ /^!CLK/ && k ~ /^ff/ { $6=lf*1e-12 }
        {print}' "build/$kit/bench.$k.txt" "build/$gate/bench.$k.txt" > "$d/price/$p/price.$k.txt"
    done
  done
  mkdir -p "$d/$gate/price"; mv "$d/price/a" "$d/price/b" "$d/$gate/price/"
  printf '%s\n' 'point a {MP1 1 0.2} "a"' 'point b {MP1 1 0.21} "b"' > "$d/price_list.tcl"
  tclsh scripts/compare.tcl "$d" "$d/out" "$kit $gate" "$corners" "cells/icglc/$gate.lef" \
    "$PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef" -price "$gate=$d/price_list.tcl" > "$d/compare.log" 2>&1 \
    || { echo "price_worst: FAIL compare.tcl on the $1 order: $(tail -1 "$d/compare.log")"; return 1; }
  grep '^| a |' "$d/out/compare.md" | awk -F'|' '{gsub(/^ +| +$/,"",$7); gsub(/^ +| +$/,"",$9); gsub(/^ +| +$/,"",$10); print $7 "|" $9 "|" $10}'
  awk '{print $1 "=" $3}' "$d/out/price_icglc_1.dat" | tr '\n' ' '
}
ab=$(one ab 5 20 1.03 1.08 0.9 0.95 300 100) || { echo "$ab"; exit 1; }
ba=$(one ba 20 5 1.08 1.03 0.95 0.9 100 300) || { echo "$ba"; exit 1; }
check() {  # $1 order, $2 output, $3 the corner the greater setup is at
  local row plot setup delay cap
  row=$(head -1 <<<"$2"); plot=$(tail -1 <<<"$2")
  IFS='|' read -r setup delay cap <<<"$row"
  [[ $setup == "+20.0 ps (fall 0.15/0.15, $3)" ]] || { echo "price_worst: $1: the worst setup difference reads '$setup', not +20.0 ps at $3"; fail=1; }
  [ "$delay" = 1.080x ] || { echo "price_worst: $1: the worst CLK->GCLK ratio reads '$delay', not the greater 1.080x"; fail=1; }
  [ "$cap" = 0.9500x ] || { echo "price_worst: $1: the worst CLK capacitance ratio reads '$cap', not the greater 0.9500x"; fail=1; }
  grep -q "a=" <<<"$plot" || { echo "price_worst: $1: no plot data"; fail=1; }
}
check ab "$ab" ss
check ba "$ba" tt
# the ff leakage of the plot follows its point, not the order of the list
pa=$(tail -1 <<<"$ab" | tr ' ' '\n' | sed -n 's/^a=//p'); pb=$(tail -1 <<<"$ba" | tr ' ' '\n' | sed -n 's/^a=//p')
awk -v x="$pa" -v y="$pb" 'BEGIN { exit !(x > y * 2.9) }' || { echo "price_worst: point a's ff ratio reads $pa then $pb, not 3x apart as given"; fail=1; }
# the section's input removed or garbled: the table must stop with one line
d=$run/ab
lefs=("cells/icglc/$gate.lef" "$PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef")
bad() {  # $1 what, $2 the message wanted, $3 the price list
  local out
  if out=$(tclsh scripts/compare.tcl "$d" "$d/bad" "$kit $gate" "$corners" "${lefs[@]}" -price "$gate=$3" 2>&1); then
    echo "price_worst: FAIL $1: the table was written"; fail=1
  elif [ "$(grep -c . <<<"$out")" -ne 1 ] || ! grep -q -- "$2" <<<"$out"; then
    echo "price_worst: FAIL $1: not the one line '$2': $out"; fail=1
  else echo "price_worst: refused: $1 ($out)"; fi
}
mv "$d/$gate/price/b/price.ss_100C_1v60.txt" "$d/b.ss.txt"
bad "a point's bench missing" "no bench results" "$d/price_list.tcl"
mv "$d/b.ss.txt" "$d/$gate/price/b/price.ss_100C_1v60.txt"
printf '%s\n' 'point a {MP1 1} "a"' > "$d/bad_sizes.tcl"
bad "a point's sizes not in threes" "not <device> <W> <L> triples" "$d/bad_sizes.tcl"
bad "no price list" "no price list" "$d/none.tcl"
sed 's/^cons GATE setup fall 0.15 0.15 .*/cons GATE setup fall 0.15 0.15 x/' "$d/$gate/price/a/price.tt_025C_1v80.txt" > "$d/a.tt" && mv "$d/a.tt" "$d/$gate/price/a/price.tt_025C_1v80.txt"
bad "a garbled setup figure" "unparsed\\|not a number\\|expected" "$d/price_list.tcl"
# price_check.tcl's report of the worst leakage and time difference per corner: the greater
# of two unequal ones, in both orders (on the price_limits case files)
pc=tests/cases/price_limits
for order in ab ba; do
  o=$run/check_$order; mkdir -p "$o"; cp $pc/* "$o/"
  # !CLK&!GATE 3% and !CLK&GATE 1% off at ff (ab), the other way round (ba); the setup rise
  # 1.5 ps and the setup fall 0.7 ps off at tt (ab), the other way round (ba)
  if [ $order = ab ]; then a=1.03; b=1.01; sr=1.5; sf=0.7; else a=1.01; b=1.03; sr=0.7; sf=1.5; fi
  awk -v a=$a -v b=$b '$1=="leak" && $2=="!CLK&!GATE" {$6=3.9e-10*a} $1=="leak" && $2=="!CLK&GATE" {$6=4.4e-10*b} {print}' $pc/drawn.ff.txt > "$o/point.ff.txt"
  awk -v r=$sr -v f=$sf '$1=="cons" && $3=="setup" && $4=="rise" {$7=1.3e-10+r*1e-12} $1=="cons" && $3=="setup" && $4=="fall" {$7=1.781e-10+f*1e-12} {print}' \
    $pc/drawn.tt.txt > "$o/point.tt.txt"
  out=$(tclsh scripts/price_check.tcl sky130_fcg_sc_hd__plim_1 near "$o/price_list.tcl" "$o/cell.sch.spice" "$o/drawn.sch.spice" \
    tt_025C_1v80 "$o/point.tt.txt" "$o/drawn.tt.txt" ss_100C_1v60 "$o/point.ss.txt" "$o/drawn.ss.txt" ff_100C_1v95 "$o/point.ff.txt" "$o/drawn.ff.txt" 2>&1)
  state=$([ $order = ab ] && echo '!CLK&!GATE' || echo '!CLK&GATE')
  grep -qF "leak ff_100C_1v95: worst 3.00% ($state)" <<<"$out" \
    || { echo "price_worst: FAIL price_check's worst leakage at ff ($order) is not the greater 3%: $(grep '^leak ff' <<<"$out")"; fail=1; }
  grep -q "^times tt_025C_1v80: worst 1.50 ps (cons GATE setup $([ $order = ab ] && echo rise || echo fall) 0.05 0.05)$" <<<"$out" \
    || { echo "price_worst: FAIL price_check's worst time at tt ($order) is not the greater 1.50 ps: $(grep '^times tt' <<<"$out")"; fail=1; }
done
[ $fail -eq 0 ] && echo "price_worst: the greatest values in both orders (the table's and price_check's); bad input refused"
exit $fail
