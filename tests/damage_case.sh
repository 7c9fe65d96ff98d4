#!/bin/bash
# One damage case on one cell (tests/damage.sh runs every case side by side through
# tests/damage.mk): damages a copy of the committed cells, Liberty and sign-off scripts in
# build/damage/<case>/<cell>/ (the case's damage.tcl: Magic edits of the cell's .mag; its
# damage.sh: edits of text views or scripts, with $TESTS the tests folder, $CELL the cell
# and $CELL_DIR its folder), then runs each make step of the case's `steps` on the copy (S:
# its scripts); every step must fail, with output matching the expected pattern. Steps
# that compare with the main build (libcheck: its regenerated Liberty; benchcheck.*: its
# bench results) make those there first, one case at a time (a lock: the first makes
# them, the others find them made). One line per step; exit
# status 1 when a step passes, fails otherwise than expected, or the case cannot be applied.
# Usage: tests/damage_case.sh <case> <cell>
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
lib=sky130_fcg_sc_hd
magic_cmd=(magic -dnull -noconsole -rcfile "$PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc")
export TESTS=$root/tests
[ $# -eq 2 ] || { echo "damage: usage: tests/damage_case.sh <case> <cell>"; exit 1; }
case=$1 cell=$2
case_dir=$root/tests/cases/damage/$case
[ -d "$case_dir" ] || { echo "damage: no case $case"; exit 1; }
cells=$(cat "$case_dir/cell" 2>/dev/null)
grep -qw -- "$cell" <<<"$cells" || { echo "damage: $case does not name $cell (its file 'cell')"; exit 1; }
fail=0
# make a goal of the main build, one case at a time
main_make() {
  mkdir -p "$root/build"
  flock "$root/build/.damage_main.lock" make --no-print-directory -C "$root" "$@" > /dev/null 2>&1
}
base=${cell#${lib}__}; base=${base%_*}
if [[ $cell != ${lib}__* ]] || [ ! -f "cells/$base/$cell.mag" ]; then
  echo "damage: $case names '$cell', not a cell of this library"; exit 1
fi
export CELL=$cell CELL_DIR=cells/$base
mag_rel=$CELL_DIR/$cell.mag
name=$case; [ "$(wc -w <<<"$cells")" -eq 1 ] || name="$case ($cell)"
d=$root/build/damage/$case/$cell
rm -rf "$d"; mkdir -p "$d"
cp -r cells lib scripts tech "$d/"
ln -s "$root/tests" "$d/tests"   # the scripts' own inputs (vectors), read-only
if [ -f "$case_dir/damage.tcl" ]; then
  ( cd "$d/$(dirname $mag_rel)" &&
    { echo "load $cell"; cat "$case_dir/damage.tcl"; echo "save $cell"; echo "quit -noprompt"; } > damage_run.tcl &&
    "${magic_cmd[@]}" damage_run.tcl > damage.log 2>&1 ) || { echo "damage: $name could not be applied"; exit 1; }
fi
if [ -f "$case_dir/damage.sh" ]; then
  ( cd "$d" && bash "$case_dir/damage.sh" ) || { echo "damage: $name could not be applied"; exit 1; }
fi
# the copy must differ from the committed tree (Magic's timestamp line aside)
if diff -rq -I '^timestamp' -x 'damage*' cells "$d/cells" >/dev/null && diff -rq lib "$d/lib" >/dev/null \
   && diff -rq scripts "$d/scripts" >/dev/null; then
  echo "damage: $name left the copy unchanged"; exit 1
fi
while IFS=$'\t' read -r step pattern; do
  [ -n "$step" ] || continue
  if [ "$step" = libcheck ]; then
    # compares the damaged committed Liberty with the main build's regenerated one
    main_make libs || { echo "damage: $name: the main build's regenerated Liberty could not be made"; fail=1; continue; }
    target=(-k libcheck CELLROOT="$d/cells" LIBDIR="$d/lib" S="$d/scripts" B="$d/build" REGEN="$root/build/lib")
  else
    if [[ $step == benchcheck.* ]]; then
      main_make bench-results || { echo "damage: $name: the main build's bench results could not be made"; fail=1; continue; }
    fi
    target=(CELLROOT="$d/cells" LIBDIR="$d/lib" S="$d/scripts" B="$d/build" BENCH="$root/build" "$d/build/$cell/$step")
  fi
  out=$(make --no-print-directory -C "$root" "${target[@]}" 2>&1)
  if [ $? -eq 0 ]; then
    echo "damage: $name NOT caught by $step"; fail=1
  elif grep -q 'No rule to make target' <<<"$out"; then
    echo "damage: $name: no step $step"; fail=1
  elif ! grep -Eq -- "$pattern" <<<"$out"; then
    echo "damage: $name failed $step without the expected '$pattern':"; tail -3 <<<"$out"; fail=1
  else
    echo "damage: $name caught by $step: $(grep -E -- "$pattern" <<<"$out" | grep -v '^\(cd\|tclsh\|/\)' | tail -1 | cut -c1-110)"
  fi
done < "$case_dir/steps"
exit $fail
