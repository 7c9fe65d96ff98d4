#!/bin/bash
# Damage tests: each folder of tests/cases/damage/ names the cell or cells it damages (its
# file `cell`), how (damage.tcl: Magic edits of the cell's .mag; damage.sh: edits of text
# views or scripts) and the make steps that must then fail, with the output they must show
# (`steps`). tests/damage_case.sh applies one case to one cell in a copy and runs its steps;
# every (case, cell) runs side by side under make -j (tests/damage.mk), each in its own
# build/damage/<case>/<cell>/. The results are printed in case order; the exit status is 1
# when any step of any case passed, failed otherwise than expected, or could not run.
# Without arguments, the harness's own refusals follow: each case of
# tests/cases/damage_refused/ (a case that names a cell it does not edit, edits the
# Liberty's header, lacks the first-line marker, fails its step for another reason, or is
# not caught) must be refused by tests/damage_case.sh with the line its file `refused`
# gives.
# Usage: tests/damage.sh [CASE...]
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
jobs=$(nproc 2>/dev/null || echo 2)
cases=("$@"); [ ${#cases[@]} -gt 0 ] || cases=($(ls tests/cases/damage))
run=build/damage
rm -rf "$run"; mkdir -p "$run"
fail=0
pairs=()
for case in "${cases[@]}"; do
  [ -d "tests/cases/damage/$case" ] || { echo "damage: no case $case"; fail=1; continue; }
  cells=$(cat "tests/cases/damage/$case/cell" 2>/dev/null)
  [ -n "$cells" ] || { echo "damage: $case names no cell (its file 'cell')"; fail=1; continue; }
  for cell in $cells; do pairs+=("$case/$cell"); done
done
[ ${#pairs[@]} -gt 0 ] || { echo "damage: no case to run"; exit 1; }
make --no-print-directory -k -j"$jobs" -f tests/damage.mk RUN="$run" CASES="${pairs[*]}" \
  || { echo "damage: the cases could not all be run (make failed)"; fail=1; }
for p in "${pairs[@]}"; do
  r=$run/$p.result
  if [ ! -f "$r" ]; then echo "damage: ${p%/*} on ${p#*/}: no result"; fail=1; continue; fi
  grep -v '^exit ' "$r"
  [ "$(tail -1 "$r")" = "exit 0" ] || fail=1
done
if [ $# -eq 0 ]; then
  refused=tests/cases/damage_refused
  n=0
  for c in "$refused"/*/; do
    c=$(basename "$c"); n=$((n + 1))
    want=$(cat "$refused/$c/refused" 2>/dev/null)
    [ -n "$want" ] || { echo "damage: $c gives no line to be refused with (its file 'refused')"; fail=1; continue; }
    out=$(DAMAGE_CASES=$root/$refused bash tests/damage_case.sh "$c" "$(cat "$refused/$c/cell")" 2>&1)
    if [ $? -ne 0 ] && grep -Eq -- "$want" <<<"$out"; then
      echo "damage: the harness refuses $c: $(grep -E -- "$want" <<<"$out" | head -1 | cut -c1-140)"
    else echo "damage: the harness does not refuse $c with '$want':"; head -5 <<<"$out"; fail=1; fi
  done
  [ $n -gt 0 ] || { echo "damage: no case in $refused"; fail=1; }
fi
exit $fail
