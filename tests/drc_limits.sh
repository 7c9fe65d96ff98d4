#!/bin/bash
# Near-limit cases of the cell-level DRC gates: the test cells of
# tests/cases/drc_limits/cases.txt (two shapes at a spacing rule, or 5 nm under it, drawn
# by cells.tcl into the kit-template frame) go through the real make steps drc_magic.ok
# and drc_klayout.ok, with CELLROOT and B pointed at a run folder.  An at-rule cell must
# pass both; an under-rule cell must fail both, and every error either deck reports must
# be the named rule (Magic: the text in its message, KLayout: the rule name).
# Prints one line per case; exits 1 when any case behaves otherwise.
# Usage: tests/drc_limits.sh [JOBS]
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
dir=tests/cases/drc_limits
run=build/tests/drc_limits
jobs=${1:-$(nproc 2>/dev/null || echo 2)}
rm -rf "$run"; mkdir -p "$run"
tclsh $dir/cells.tcl $dir/cases.txt "$run/cells" > /dev/null || { echo "drc_limits: FAIL the test cells could not be drawn"; exit 1; }

cases=$(grep -v '^#' $dir/cases.txt | grep .)
targets=()
while read -r base _; do
  targets+=("$run/build/sky130_fcg_sc_hd__${base}_1/drc_magic.ok" "$run/build/sky130_fcg_sc_hd__${base}_1/drc_klayout.ok")
done <<<"$cases"
t0=$SECONDS
# -k: the under-rule cells are meant to fail; each case is judged below from its stamps
make --no-print-directory -k -j"$jobs" -C "$root" CELLROOT="$run/cells" B="$run/build" "${targets[@]}" > "$run/make.log" 2>&1
secs=$((SECONDS - t0))

# The rules a report lists with a non-zero count, one "count<TAB>rule" line each, summed
# over its contexts (rule lines are indented "<rule>  <count>"; "li.6 on LEF pins: N" is
# a second listing of li.6 hits, already counted under li.6).
rules() {
  [ -f "$1" ] || return 0
  awk '/^  / && !/on LEF pins:/ && $NF ~ /^[0-9]+$/ && $NF > 0 {
         n = $NF; sub(/^ +/, ""); sub(/ +[0-9]+$/, ""); c[$0] += n }
       END { for (r in c) printf "%d\t%s\n", c[r], r }' "$1"
}
# "ctx n, ctx n" from a report's context lines
contexts() { [ -f "$1" ] && awk -F': ' '/^[a-z]+: [0-9]+$/ { s = s (s ? ", " : "") $1 " " $2 } END { print s }' "$1"; }

bad=0
while read -r base layer gap want mwhy krule; do
  b=$run/build/sky130_fcg_sc_hd__${base}_1
  what="$base ($layer, gap $gap um)"; [ "$layer" = - ] && what="$base (empty frame)"
  verdict=()
  for step in magic klayout; do
    rpt=$b/drc_$step.rpt
    if [ "$step" = magic ]; then name=$mwhy; else name=$krule; fi
    hits=$(rules "$rpt")
    if [ "$step" = magic ]; then
      mine=$(grep -F -- "$name" <<<"$hits"); other=$(grep -vF -- "$name" <<<"$hits")
    else
      mine=$(awk -F'\t' -v r="$name" '$2 == r' <<<"$hits"); other=$(awk -F'\t' -v r="$name" '$2 != r' <<<"$hits")
    fi
    n=$(awk -F'\t' '{ s += $1 } END { print s + 0 }' <<<"$mine")
    if [ "$want" = pass ]; then
      if [ -f "$b/drc_$step.ok" ]; then verdict+=("$step pass")
      else verdict+=("$step FAIL, should pass: $(tr '\t\n' ' ;' <<<"$hits")"); bad=1; fi
    elif [ -f "$b/drc_$step.ok" ]; then
      verdict+=("$step PASS, should fail on $name"); bad=1
    elif [ "$n" -eq 0 ]; then
      verdict+=("$step fail WITHOUT $name: $(tr '\t\n' ' ;' <<<"${hits:-no rule listed in $rpt}")"); bad=1
    elif [ -n "$other" ]; then
      verdict+=("$step fail on $name $n and ALSO: $(tr '\t\n' ' ;' <<<"$other")"); bad=1
    else
      verdict+=("$step fail on $name $n ($(contexts "$rpt"))")
    fi
  done
  printf 'drc_limits: %-36s want %-4s: %s; %s\n' "$what" "$want" "${verdict[0]}" "${verdict[1]}"
done <<<"$cases"
echo "drc_limits: $([ $bad -eq 0 ] && echo PASS || echo FAIL) $(wc -l <<<"$cases") cases, make -j$jobs ${secs} s"
exit $bad
