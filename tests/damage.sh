#!/bin/bash
# Damage tests: each folder of tests/cases/damage/ names the cell or cells it damages (its
# file `cell`), how (damage.tcl: Magic edits of the cell's .mag; damage.sh: edits of text
# views or scripts) and the make steps that must then fail, with the output they must show
# (`steps`). tests/damage_case.sh applies one case to one cell in a copy and runs its steps;
# every (case, cell) runs side by side under make -j (tests/damage.mk), each in its own
# build/damage/<case>/<cell>/. The results are printed in case order; the exit status is 1
# when any step of any case passed, failed otherwise than expected, or could not run.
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
exit $fail
