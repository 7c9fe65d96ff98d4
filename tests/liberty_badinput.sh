#!/bin/bash
# The Liberty steps on bad input: the characteriser (scripts/characterize.tcl: the R+C
# netlist, the LEF, the definition, the corner), the library assembly (scripts/liberty.tcl:
# a cell's fragment) and the arc re-simulation (scripts/arc_check.tcl: the R+C netlist, the
# committed Liberty). Each input alone removed, emptied, cut half-way (the first half of
# its bytes) and one meaningful line garbled; the R+C netlist also with only its .ends line
# removed, and with a port renamed (cases/liberty_badinput/cases.txt). Each run must exit
# non-zero with one line, a FAIL verdict that names the input and what is wrong, stop
# before ngspice runs (no deck written), and leave the other inputs and a result already
# in its output place as they were.
# Inputs: icgtg_1's R+C netlist, LEF and fragment at tt from the main build (made first
# when missing), its definition and the committed tt Liberty.
# Usage: tests/liberty_badinput.sh
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
lib=sky130_fcg_sc_hd
cell=${lib}__icgtg_1
base=icgtg
corner=tt_025C_1v80
run=build/tests/liberty_badinput
rm -rf "$run"; mkdir -p "$run"
make -s --no-print-directory "build/$cell/rc.spice" "build/$cell/cell.lef" "build/$cell/char.$corner.lib" \
  || { echo "liberty_badinput: FAIL the main build's rc.spice, cell.lef and char.$corner.lib of $cell could not be made"; exit 1; }
t0=$SECONDS
fail=0
# the inputs, as file names in a case's folder
declare -A file=([rc]=rc.spice [lef]=cell.lef [def]=definition.tcl [frag]=char.$corner.lib
  [lib]=${lib}__$corner.lib)
declare -A label=([rc]="R+C netlist" [lef]=LEF [def]=definition [corner]=corner [frag]=fragment
  [lib]="committed Liberty")
declare -A done=([removed]=removed [emptied]=emptied [cut]="cut half-way" [ends]="without its .ends")
declare -A who=([char]=characterize [liberty]=liberty [arc]=arc_check)
setup() {  # folder: every input, and a result already in each output place
  mkdir -p "$1/out/arc" && cp "build/$cell/rc.spice" "build/$cell/cell.lef" "build/$cell/char.$corner.lib" \
    "cells/$base/definition.tcl" "lib/${lib}__$corner.lib" "$1/" \
    && for f in out/char.lib out/lib.lib out/arc/built.txt; do echo "built before" > "$1/$f"; done
}
mutate() {  # file, how: removed | emptied | cut | ends | a perl substitution for one line
  local f=$1 how=$2
  case $how in
    removed) rm "$f" ;;
    emptied) : > "$f" ;;
    cut) head -c $(( $(wc -c < "$f") / 2 )) "$f" > "$f.cut" && mv "$f.cut" "$f" ;;
    ends) grep -q '^\.ends' "$f" && sed -i '/^\.ends/d' "$f" ;;
    *) cp "$f" "$f.orig" && perl -pi -e "$how" "$f" && [ "$(diff "$f.orig" "$f" | grep -c '^>')" -eq 1 ] && rm "$f.orig" ;;
  esac
}
# the corner argument cut to its first half, or garbled
bad_corner() {
  case $1 in
    cut) echo "${corner:0:$(( ${#corner} / 2 ))}" ;;
    *) perl -pe "$1" <<<"$corner" ;;
  esac
}
sums() { ( cd "$1" && md5sum $(ls | grep -Ev '^(out|log)$') out/char.lib out/lib.lib out/arc/built.txt ); }
n=0
while IFS=$'\t' read -r step input how pattern; do
  [ -n "$step" ] && [ "${step:0:1}" != "#" ] || continue
  n=$((n + 1))
  d=$run/$n; what="$step: the ${label[$input]} ${done[$how]:-garbled}"
  setup "$d" || { echo "liberty_badinput: $what: the inputs could not be copied"; fail=1; continue; }
  c=("$corner")
  if [ "$input" = corner ]; then
    case $how in removed) c=() ;; emptied) c=("") ;; *) c=("$(bad_corner "$how")") ;; esac
  elif ! mutate "$d/${file[$input]}" "$how"; then
    echo "liberty_badinput: $what could not be applied"; fail=1; continue
  fi
  before=$(sums "$d")
  case $step in
    char) tclsh scripts/characterize.tcl $cell "${c[@]}" "$d/rc.spice" "$d/out/char.lib" -lef "$d/cell.lef" \
            -def "$d/definition.tcl" > "$d/log" 2>&1 ;;
    liberty) tclsh scripts/liberty.tcl "${c[@]}" "$d/out/lib.lib" "$d/char.$corner.lib" > "$d/log" 2>&1 ;;
    arc) tclsh scripts/arc_check.tcl $cell "${c[@]}" "$d/rc.spice" "$d/${lib}__$corner.lib" "$d/out/arc" \
           -def "$d/definition.tcl" > "$d/log" 2>&1 ;;
  esac
  rc=$?
  verdict=$(tail -n 1 "$d/log")
  ran=""
  [ -e "$d/out/char.run" ] && ran="the characteriser's run folder was made"
  [ -e "$d/out/arc/arc_check.sp" ] && ran="the arc check's deck was written"
  if [ $rc -eq 0 ]; then
    echo "liberty_badinput: $what: NOT refused ($verdict)"; fail=1
  elif [ "$(grep -c . "$d/log")" -ne 1 ]; then
    echo "liberty_badinput: $what: refused with $(grep -c . "$d/log") lines, not one: $(head -3 "$d/log" | tr '\n' '|')"; fail=1
  elif ! grep -Eq -- "^${who[$step]}: FAIL .*$pattern" <<<"$verdict"; then
    echo "liberty_badinput: $what: refused without '$pattern': $verdict"; fail=1
  elif [ -n "$ran" ]; then
    echo "liberty_badinput: $what: $ran on the bad input"; fail=1
  elif [ "$(sums "$d")" != "$before" ]; then
    echo "liberty_badinput: $what: an input or an earlier result was changed"; fail=1
  else
    echo "liberty_badinput: $what -> $verdict" | cut -c1-220
  fi
done < tests/cases/liberty_badinput/cases.txt
[ $n -eq 32 ] || { echo "liberty_badinput: cases.txt holds $n cases, not 32"; fail=1; }
echo "liberty_badinput: $([ $fail -eq 0 ] && echo PASS || echo FAIL) every bad input refused with its one line ($n cases, $((SECONDS - t0)) s)"
exit $fail
