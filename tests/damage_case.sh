#!/bin/bash
# One damage case on one cell (tests/damage.sh runs every case side by side through
# tests/damage.mk): damages a copy of the committed cells, Liberty and sign-off scripts in
# build/damage/<case>/<cell>/ (the case's damage.tcl: Magic edits of the cell's .mag; its
# damage.sh: edits of text views or scripts, with $TESTS the tests folder, $CELL the cell
# and $CELL_DIR its folder), then runs each make step of the case's `steps` on the copy (S:
# its scripts); every step must fail, with output matching each of the step's patterns.
# A damage file must say in its first line that it is a deliberate test bug, and the cells
# the case edits (the files of cells/<base>/, the cell groups of lib/*.lib) must be exactly
# the cell it is applied to (a case that edits only scripts/ edits no cell).
# `steps`: one line per step, "<step><TAB><pattern>[<TAB><pattern>...]", extended regular
# expressions, {cell} standing for the cell; each must match a line of the step's output
# (kept in build/damage/<case>/<cell>/<step>.out, a / of the step written _). A step is a
# stamp of the cell's build folder, libcheck, or a stamp of the library's (lib/<stamp>).
# Steps that compare with the main build (libcheck and lib/committed.*: its regenerated
# Liberty; benchcheck.*: its bench results) make those there first, one case at a time (a
# lock: the first makes them, the others find them made). One line per step; exit status
# 1 when a step passes, fails otherwise than expected, or the case cannot be applied.
# Usage: tests/damage_case.sh <case> <cell>   (DAMAGE_CASES: another folder of cases)
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
lib=sky130_fcg_sc_hd
magic_cmd=(magic -dnull -noconsole -rcfile "$PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc")
export TESTS=$root/tests
[ $# -eq 2 ] || { echo "damage: usage: tests/damage_case.sh <case> <cell>"; exit 1; }
case=$1 cell=$2
case_dir=${DAMAGE_CASES:-$root/tests/cases/damage}/$case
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
[ -f "$case_dir/damage.tcl" ] || [ -f "$case_dir/damage.sh" ] || { echo "damage: $case has no damage.tcl or damage.sh"; exit 1; }
for f in "$case_dir/damage.tcl" "$case_dir/damage.sh"; do
  [ ! -f "$f" ] || head -1 "$f" | grep -q '^# Deliberate test bug' \
    || { echo "damage: $case: the first line of $(basename "$f") does not say it is a deliberate test bug"; exit 1; }
done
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
   && diff -rq scripts "$d/scripts" >/dev/null && diff -rq tech "$d/tech" >/dev/null; then
  echo "damage: $name left the copy unchanged"; exit 1
fi
# The cells the copy's edits reach: a file of one cell (cells/<base>/<cell>.<ext>), a file
# every drive of a base shares (each of its cells), a cell group of a Liberty file; the
# rest of a Liberty file, a Liberty file added or removed, and tech/ reach every cell.
lib_owner() {
  # each line of a Liberty file, after the cell group it lies in ("-" outside any)
  awk '{
    s = $0
    if (inc) { if (sub(/^.*\*\//, "", s)) inc = 0; else s = "" }
    gsub(/\/\*.*\*\//, "", s)
    if (match(s, /\/\*/)) { s = substr(s, 1, RSTART - 1); inc = 1 }
    gsub(/"[^"]*"/, "\"\"", s)
    if (cur == "-" && s ~ /^[ \t]*cell[ \t]*\(/ && match($0, /cell[ \t]*\([ \t]*"?[^") \t]+/)) {
      cur = substr($0, RSTART, RLENGTH); sub(/^cell[ \t]*\([ \t]*"?/, "", cur); open = depth
    }
    print cur "\t" $0
    depth += gsub(/\{/, "", s) - gsub(/\}/, "", s)
    if (cur != "-" && depth <= open) cur = "-"
  }' cur=- "$1"
}
edited_cells() {
  local line p rel base f
  diff -rq -I '^timestamp' -x 'damage*' cells "$d/cells" | while IFS= read -r line; do
    case $line in
      "Files "*" differ") p=${line#Files }; p=${p%% and *} ;;
      "Only in "*) p=${line#Only in }; p="${p%%: *}/${p#*: }" ;;
      *) echo "cells/ ($line)"; continue ;;
    esac
    rel=${p#$d/}; rel=${rel#cells/}; base=${rel%%/*}; f=${rel#*/}
    if [ "$f" = "$rel" ] || [ ! -d "cells/$base" ]; then echo "cells/$rel"
    elif [[ $f == ${lib}__${base}_*.* && $f != */* ]]; then echo "${f%%.*}"
    else for m in cells/$base/${lib}__${base}_*.mag; do basename "$m" .mag; done
    fi
  done
  for f in $( (ls lib; ls "$d/lib") | sort -u); do
    if [ ! -f "lib/$f" ] || [ ! -f "$d/lib/$f" ]; then echo "lib/$f (the whole file)"; continue; fi
    diff <(lib_owner "lib/$f") <(lib_owner "$d/lib/$f") | sed -n 's/^[<>] \([^\t]*\)\t.*/\1/p' \
      | sed "s|^-\$|lib/$f (outside any cell group)|"
  done
  diff -rq tech "$d/tech" > /dev/null || echo "tech/"
}
edited=$(edited_cells | sort -u | paste -sd' ')
if [ -n "$edited" ] && [ "$edited" != "$cell" ]; then
  echo "damage: $name edits $edited but names $cell"; exit 1
fi
while IFS=$'\t' read -r step rest; do
  [ -n "$step" ] || continue
  IFS=$'\t' read -r -a patterns <<<"${rest//\{cell\}/$cell}"
  [ ${#patterns[@]} -gt 0 ] || { echo "damage: $name: step $step has no pattern (its file 'steps')"; fail=1; continue; }
  if [ "$step" = libcheck ] || [[ $step == lib/* ]]; then
    # the library's checks (one of them: lib/<stamp>); the damaged committed Liberty is
    # compared with the main build's regenerated one
    if [ "$step" = libcheck ] || [[ $step == lib/committed.* ]]; then
      main_make libs || { echo "damage: $name: the main build's regenerated Liberty could not be made"; fail=1; continue; }
    fi
    goal=("$d/build/$step"); [ "$step" != libcheck ] || goal=(-k libcheck)
    target=(CELLROOT="$d/cells" LIBDIR="$d/lib" S="$d/scripts" B="$d/build" REGEN="$root/build/lib" "${goal[@]}")
  else
    if [[ $step == benchcheck.* ]]; then
      main_make bench-results || { echo "damage: $name: the main build's bench results could not be made"; fail=1; continue; }
    fi
    target=(CELLROOT="$d/cells" LIBDIR="$d/lib" S="$d/scripts" B="$d/build" BENCH="$root/build" "$d/build/$cell/$step")
  fi
  out=$(make --no-print-directory -C "$root" "${target[@]}" 2>&1)
  rc=$?
  printf '%s\n' "$out" > "$d/${step//\//_}.out"
  missed=()
  for p in "${patterns[@]}"; do grep -Eq -- "$p" <<<"$out" || missed+=("$p"); done
  if [ $rc -eq 0 ]; then
    echo "damage: $name NOT caught by $step"; fail=1
  elif grep -q 'No rule to make target' <<<"$out"; then
    echo "damage: $name: no step $step"; fail=1
  elif [ ${#missed[@]} -gt 0 ]; then
    echo "damage: $name failed $step, but not for its damage: no line matches '${missed[0]}' (output: $d/${step//\//_}.out):"
    tail -3 <<<"$out"; fail=1
  else
    echo "damage: $name caught by $step: $(grep -E -- "${patterns[0]}" <<<"$out" | grep -v '^\(cd\|tclsh\|/\)' | tail -1 | cut -c1-110)"
  fi
done < "$case_dir/steps"
exit $fail
