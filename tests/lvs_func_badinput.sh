#!/bin/bash
# The LVS step (scripts/netgen_lvs.tcl) and the function step (scripts/function_test.tcl)
# on bad input. Each input of each step, alone: removed, emptied, cut half-way (half its
# bytes) and one meaningful line garbled; the netlists also with only their .ends line
# removed (netgen matched an LVS pair cut so). LVS: the layout netlist, the schematic
# netlist, the definition (and no definition given); function: the R+C netlist, the
# vectors, the Verilog model, the definition. Each run must exit non-zero with a verdict
# line (the report's or the log's last line) that names the input and what is missing or
# unread (cases/lvs_func_badinput/cases.txt), stop before netgen or ngspice runs, and
# leave the other inputs and a file already in its output folder as they were. Through
# make, the definition removed from a copy of the cells stops lvs.ok and func.<corner>.ok,
# the Verilog model func.<corner>.ok, each with the line "make: FAIL the input <file> is
# missing" before anything runs, and the netlists already built stay.
# The main build's netlists of icgtg_1 are the inputs (made first when missing).
# Usage: tests/lvs_func_badinput.sh
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
cell=sky130_fcg_sc_hd__icgtg_1
base=icgtg
corner=tt_025C_1v80
run=build/tests/lvs_func_badinput
rm -rf "$run"; mkdir -p "$run"
make -s --no-print-directory "build/$cell/lvs.spice" "build/$cell/sch.spice" "build/$cell/rc.spice" \
  || { echo "lvs_func_badinput: the main build's netlists of $cell could not be made"; exit 1; }
fail=0
# the inputs of each step, as file names in a case's folder
declare -A file=([layout]=lvs.spice [schematic]=sch.spice [definition]=definition.tcl
  [rc]=rc.spice [vectors]=vectors.txt [model]=model.v)
declare -A label=([layout]="layout netlist" [schematic]="schematic netlist" [definition]=definition
  [rc]="R+C netlist" [vectors]=vectors [model]="Verilog model")
declare -A done=([removed]=removed [emptied]=emptied [cut]="cut half-way" [ends]="without its .ends"
  [unset]="not given")
setup() {  # folder: every input of both steps, and a file already in the output folder
  mkdir -p "$1/out"
  cp "build/$cell/lvs.spice" "build/$cell/sch.spice" "build/$cell/rc.spice" \
    "cells/$base/definition.tcl" "$1/" && cp tests/cases/clock_gate/vectors.txt "$1/" \
    && cp "cells/$base/$cell.v" "$1/model.v" && echo "built before" > "$1/out/built.txt"
}
mutate() {  # file, how: removed | emptied | cut | ends | a perl substitution for one line
  local f=$1 how=$2
  case $how in
    removed) rm "$f" ;;
    emptied) : > "$f" ;;
    cut) head -c $(( $(wc -c < "$f") / 2 )) "$f" > "$f.cut" && mv "$f.cut" "$f" ;;
    ends) grep -q '^\.ends' "$f" && sed -i '/^\.ends/d' "$f" ;;
    *) cp "$f" "$f.orig" && perl -pi -e "$how" "$f" && ! cmp -s "$f" "$f.orig" && rm "$f.orig" ;;
  esac
}
# the inputs and the file already in the output folder (a step writes its own report)
sums() { ( cd "$1" && md5sum $(ls | grep -Ev '^(out|lvs\.rpt|lvs\.log|func\.log)$') out/built.txt ); }
n=0
while IFS=$'\t' read -r step input how pattern; do
  [ -n "$step" ] && [ "${step:0:1}" != "#" ] || continue
  n=$((n + 1))
  d=$run/$n; what="$step: the ${label[$input]} ${done[$how]:-garbled}"
  setup "$d" || { echo "lvs_func_badinput: $what: the inputs could not be copied"; fail=1; continue; }
  if [ "$how" != unset ]; then
    mutate "$d/${file[$input]}" "$how" || { echo "lvs_func_badinput: $what could not be applied"; fail=1; continue; }
  fi
  before=$(sums "$d")
  if [ "$step" = lvs ]; then
    defenv=(DEF="$root/$d/definition.tcl"); [ "$how" = unset ] && defenv=()
    ( cd "$d" && env -u DEF LAYOUT=lvs.spice SCHEMATIC=sch.spice "${defenv[@]}" CELL=$cell REPORT=lvs.rpt \
      netgen -batch source "$root/scripts/netgen_lvs.tcl" < /dev/null > lvs.log 2>&1 ); rc=$?
    if [ "$how" = unset ]; then verdict=$(tail -1 "$d/lvs.log"); else verdict=$(tail -1 "$d/lvs.rpt" 2>/dev/null); fi
    ran=$([ "$(grep -c . "$d/lvs.rpt" 2>/dev/null || echo 0)" -gt 1 ] && echo netgen)
  else
    tclsh scripts/function_test.tcl $cell $corner "$d/rc.spice" "$d/out" -v "$d/model.v" -def "$d/definition.tcl" \
      -vectors "$d/vectors.txt" > "$d/func.log" 2>&1; rc=$?
    verdict=$(tail -1 "$d/func.log")
    ran=$([ -e "$d/out/function.sp" ] && echo ngspice)
  fi
  if [ $rc -eq 0 ]; then
    echo "lvs_func_badinput: $what: NOT refused ($verdict)"; fail=1
  elif ! grep -Eq -- "^(netgen_lvs|function_test): FAIL .*$pattern" <<<"$verdict"; then
    echo "lvs_func_badinput: $what: refused without '$pattern': $verdict"; fail=1
  elif [ -n "$ran" ]; then
    echo "lvs_func_badinput: $what: $ran ran on the bad input"; fail=1
  elif [ "$(sums "$d")" != "$before" ]; then
    echo "lvs_func_badinput: $what: an input or an earlier output was changed"; fail=1
  else
    echo "lvs_func_badinput: $what -> $verdict" | cut -c1-220
  fi
done < tests/cases/lvs_func_badinput/cases.txt
[ $n -eq 32 ] || { echo "lvs_func_badinput: cases.txt holds $n cases, not 32"; fail=1; }

# Through make: an input removed from a copy of the cells (the definition; the Verilog
# model) stops the step with a line naming it, and the netlists already built (copied
# from the main build with their dates) stay as they were.
d=$run/make
built=(lvs.spice sch.spice rc.spice)
while read -r goal gone; do
  rm -rf "$d"; mkdir -p "$d/build/$cell" && cp -a cells "$d/" && ( cd build/$cell && cp -a "${built[@]}" "$root/$d/build/$cell/" ) \
    && rm "$d/cells/$base/$gone" || { echo "lvs_func_badinput: the make copy could not be made"; fail=1; continue; }
  before=$(cd "$d/build/$cell" && md5sum "${built[@]}")
  out=$(make --no-print-directory -C "$root" CELLROOT="$root/$d/cells" B="$root/$d/build" "$root/$d/build/$cell/$goal" 2>&1); rc=$?
  want="make: FAIL the input $root/$d/cells/$base/$gone is missing"
  if [ $rc -eq 0 ]; then echo "lvs_func_badinput: make $goal without $gone: NOT refused"; fail=1
  elif ! grep -qxF "$want" <<<"$out"; then
    echo "lvs_func_badinput: make $goal without $gone: refused without '$want':"; tail -3 <<<"$out"; fail=1
  elif [ "$(cd "$d/build/$cell" && md5sum "${built[@]}" 2>&1)" != "$before" ]; then
    echo "lvs_func_badinput: make $goal without $gone changed the netlists already built"; fail=1
  else echo "lvs_func_badinput: make $goal without $gone -> make: FAIL the input .../$base/$gone is missing"; fi
done <<EOF
lvs.ok definition.tcl
func.$corner.ok definition.tcl
func.$corner.ok $cell.v
EOF
exit $fail
