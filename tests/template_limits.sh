#!/bin/bash
# Near-limit cases of the template check (scripts/template_check.py, the make step
# template.ok): each case of tests/cases/template_limits/cases.txt is icgtg_1's .mag with
# one edit 5 nm past a limit of tech/template.tcl (a met1 rail narrower or wider, an nwell
# edge off either way, the width off the site grid), made a cell of its own
# (sky130_fcg_sc_hd__<base>_1) in a run folder's CELLROOT; Magic writes its GDS and LEF
# and the real step runs, all in one make -k.  A pass case must pass; a fail case must
# fail with its rule as the one check missed, named in the verdict.  The case as drawn
# (at the limits) must pass.  Prints one line per case; exits 1 when any behaves otherwise.
# Usage: tests/template_limits.sh [JOBS]
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
source tests/badinput_common.sh
dir=tests/cases/template_limits
run=build/tests/template_limits
jobs=${1:-2}
src=cells/icgtg/sky130_fcg_sc_hd__icgtg_1.mag
rm -rf "$run"; mkdir -p "$run"
cases=$(grep -v '^#' $dir/cases.txt | grep .)
bad=0
targets=()
while IFS=$'\t' read -r base want lines rule edit; do
  m=$run/cells/$base/sky130_fcg_sc_hd__${base}_1.mag
  if [ "$edit" = - ]; then mkdir -p "$(dirname "$m")"; cp "$src" "$m"
  else edited "$src" "$m" "$edit" "$lines" || { echo "template_limits: $base: FAIL the case cannot be made"; bad=1; continue; }; fi
  targets+=("$run/build/sky130_fcg_sc_hd__${base}_1/template.ok")
done < <(tr -s '\t' <<<"$cases")
t0=$SECONDS
make --no-print-directory -k -j"$jobs" -C "$root" CELLROOT="$run/cells" B="$run/build" "${targets[@]}" > "$run/make.log" 2>&1
secs=$((SECONDS - t0))
while IFS=$'\t' read -r base want lines rule edit; do
  b=$run/build/sky130_fcg_sc_hd__${base}_1
  rpt=$b/template.rpt
  last=$(tail -n 1 "$rpt" 2>/dev/null)
  misses=$(grep '^MISS ' "$rpt" 2>/dev/null | sed 's/^MISS *//')
  if [ ! -s "$b/layout.gds" ] || [ ! -s "$b/cell.lef" ]; then
    echo "template_limits: $base: FAIL its GDS or LEF was not written ($(grep -m1 FAIL "$b/gds.log" "$b/lef/lef.log" 2>/dev/null))"; bad=1
  elif [ "$want" = pass ]; then
    if [ -f "$b/template.ok" ]; then echo "template_limits: $base: passes, as it should ($last)"
    else echo "template_limits: $base: FAIL, should pass: $last"; bad=1; fi
  elif [ -f "$b/template.ok" ]; then
    echo "template_limits: $base: PASSES, should fail on '$rule'"; bad=1
  elif [ "$misses" != "$rule" ]; then
    echo "template_limits: $base: fails, but not on '$rule' alone: ${misses:-$last}"; bad=1
  elif [[ $last != "template_check: FAIL "*"; missed: $rule" ]]; then
    echo "template_limits: $base: the verdict does not name '$rule': $last"; bad=1
  else
    echo "template_limits: $base: fails on '$rule' alone ($last)"
  fi
done < <(tr -s '\t' <<<"$cases")
echo "template_limits: $(wc -l <<<"$cases") cases, make -j$jobs $secs s: $([ $bad -eq 0 ] && echo PASS || echo FAIL)"
exit $bad
