#!/bin/bash
# The project's tests (`make test`; .ci/run calls exactly that), in the mission's order:
# the kit, the loop's own tests, the central cells' sign-off and the routed block first,
# then the Liberty arcs, every Liberty entry against the bench, the study's table (kit
# gates and ours under both model sets, each figure simulated twice), then the damage
# tests.  Every stage runs; the exit status is 1 if any failed.  A missing or unknown kit
# stops everything with a nokit message.  The last stage requires that nothing was written
# outside build/ (and the system temp folder).
set -u
cd "$(dirname "$0")/.."
jobs=$(nproc 2>/dev/null || echo 2)
fail=()
stage() {
  local name=$1; shift
  echo "==== $name"
  local t0=$SECONDS
  if "$@"; then echo "==== $name: ok ($((SECONDS - t0)) s)"
  else echo "==== $name: FAILED ($((SECONDS - t0)) s)"; fail+=("$name"); fi
}
echo "==== unmet figures (UNMET.md)"
cat UNMET.md
scripts/kit_check.sh || exit 2
# The whole run writes only under build/ (and the system temp folder): the repository, the
# kit's install, ../shared and the flow's folder are recorded now and compared in the last
# stage. The tools get an empty HOME of the run's own, which must stay empty (a tool that
# kept settings or a history in HOME would write outside build/ for a user).
export HOME=$PWD/build/tests/home
rm -rf "$HOME"; mkdir -p "$HOME"
watched=(-x "$PWD/build" -x "$PWD/.git" "$PWD" "$PDK_ROOT/${PDK:-sky130A}/libs.ref" "$PDK_ROOT/${PDK:-sky130A}/libs.tech" "$HOME")
[ -d ../shared ] && watched+=("$(cd ../shared && pwd)")
[ -d "${FLOW_HOME:-}" ] && watched+=("$FLOW_HOME")
mkdir -p build/tests
tests/tree_state.sh "${watched[@]}" > build/tests/run_state_before.txt || { echo "run: the watched folders could not be recorded"; exit 2; }
stage "nokit"                   tests/nokit.sh
stage "smoke: kit inv_1 LVS"    tests/smoke_inv1.sh
stage "no writes outside build/ (one cell, one kit gate, planted writes)" tests/no_writes.sh
stage "lyrdb counting"          tests/lyrdb_li6.sh
stage "verdict reading"         tests/verdict.sh
stage "check limits"            tests/limits.sh tests/cases/bench_limits tests/cases/compare_limits tests/cases/compare_ties tests/cases/liberty_limits tests/cases/unmet_limits tests/cases/edges_limits tests/cases/price_limits
stage "price list: sizes rewritten" tests/resize.sh
stage "the kit's FET models in L (the long-channel gate's lengths)" tests/fet_lengths.sh
stage "UNMET.md against the table" tclsh scripts/unmet_check.tcl docs/compare.md UNMET.md
stage "device dissipation limits" tclsh tests/device_leak_limits.tcl
stage "spiceinit"               tests/spiceinit.sh
stage "ngspice in the kit's mode"  tests/ngspice_mode.sh
stage "each deck under its model set" tests/model_sets.sh
stage "DRC limits"              tests/drc_limits.sh
stage "a gap of the kit's KLayout deck (Magic catches it)" tests/deck_gap.sh
stage "XOR limits"              "${PYTHON_EXE:-python3}" tests/xor_limits.py build/tests/xor_limits
stage "bench bad input"         tests/bench_badinput.sh
stage "table and Liberty checkers: bad input, missing figures, REGEN" tests/checker_badinput.sh
stage "template vs kit"         make --no-print-directory template-kit
stage "template limits"         tests/template_limits.sh "$jobs"
stage "central cells sign-off"  make --no-print-directory -k -j"$jobs" signoff
stage "LVS just inside the tolerance; sch.spice follows its .sym" tests/lvs_limits.sh
stage "LVS and function steps on bad input" tests/lvs_func_badinput.sh
stage "sign-off bad input"      tests/signoff_badinput.sh "$jobs"
stage "R+C extraction counts once" tests/rc_merge.sh
stage "delay runs time a settled GCLK" tests/settle.sh
stage "routed block"            make --no-print-directory block
stage "Liberty and arcs"        make --no-print-directory -j"$jobs" libcheck
stage "Liberty steps bad input"  tests/liberty_badinput.sh
stage "views limits"            tests/views_limits.sh
stage "sign-off summary: bad input" tests/summary_badinput.sh
stage "arc limits"              tests/arc_limits.sh
stage "function limits"         tests/function_limits.sh
stage "Liberty vs bench"        make --no-print-directory -k -j"$jobs" libbench
stage "comparison table"        make --no-print-directory -k -j"$jobs" compare-check
stage "worst and greatest values both ways" tests/compare_worst.sh
stage "price list worst values both ways" tests/price_worst.sh
stage "damage tests"            tests/damage.sh
written_outside() {
  tests/tree_state.sh "${watched[@]}" > build/tests/run_state_after.txt \
    && tests/tree_state.sh -c build/tests/run_state_before.txt build/tests/run_state_after.txt > build/tests/run_state_changes.txt
  local rc=$?
  [ $rc -eq 0 ] && echo "run: nothing written outside build/ ($(wc -l < build/tests/run_state_after.txt) entries watched)" \
    || { echo "run: written outside build/ during this run, or the state could not be taken:"; head -20 build/tests/run_state_changes.txt; }
  return $rc
}
stage "nothing written outside build/ by this whole run" written_outside
echo "==== all stages: $SECONDS s on $jobs cores (each stage's time above)"
if [ ${#fail[@]} -gt 0 ]; then
  printf 'FAILED: %s\n' "${fail[@]}"; exit 1
fi
echo "all stages passed"
