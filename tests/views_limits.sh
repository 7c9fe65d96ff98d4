#!/bin/bash
# Near-limit cases of the views check (scripts/views_check.sh, the make step views.ok).
# Its limit is equality: the committed Verilog model and datasheet must be the ones the
# committed Liberty gives, line for line.  On icgtg_1's committed views, each case one
# edit (exactly one line changed):
#   the model's CLK->GCLK rise delay 1% up and 1% down (rounded as printed, 4 decimals),
#   and by the smallest printed step (0.0001 ns) up and down;
#   a datasheet delay by its smallest printed step (0.1 ps) up and down, a leakage figure
#   by its smallest step (0.001 pW);
# each must fail, naming the line and both texts; the views unchanged must pass.  The 1%
# up case also runs through make (views.ok, CELLROOT in a run folder).
# Prints one line per case; exits 1 when any behaves otherwise.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
source tests/badinput_common.sh
lib=sky130_fcg_sc_hd
cell=${lib}__icgtg_1
v=cells/icgtg/$cell.v
md=cells/icgtg/$cell.md
libs=(lib/${lib}__tt_025C_1v80.lib lib/${lib}__ss_100C_1v60.lib)
run=build/tests/views_limits
rm -rf "$run"; mkdir -p "$run"
bad=0
t0=$SECONDS
say() { echo "views_limits: $*"; }
# the committed rise delay and the figures edited
spec=$(grep -E '^        \(CLK => GCLK\) = \([0-9.]+, [0-9.]+\);$' "$v")
rise=$(sed -E 's/.*= \(([0-9.]+), .*/\1/' <<<"$spec")
[ -n "$rise" ] || { say "FAIL no (CLK => GCLK) delays in $v"; exit 1; }
fmt() { awk -v x="$1" -v f="$2" 'BEGIN { printf "%.4f", x * f + 0 }'; }
step() { awk -v x="$1" -v d="$2" 'BEGIN { printf "%.4f", x + d }'; }
dly=$(grep -E '^\| CLK->GCLK cell_rise, ps \(slew 0\.15 ns, load 0\.008 pF\) \| [0-9.]+ \|' "$md" | awk -F'|' '{ gsub(/ /, "", $3); print $3 }')
lk=$(grep -E '^\| leakage !CLK&!GATE \(parked\), pW \| [0-9.]+ \|' "$md" | awk -F'|' '{ gsub(/ /, "", $3); print $3 }')
[ -n "$dly" ] && [ -n "$lk" ] || { say "FAIL the datasheet figures to edit are not in $md"; exit 1; }
up=$(fmt "$rise" 1.01); down=$(fmt "$rise" 0.99)
ps1=$(awk -v x="$dly" 'BEGIN { printf "%.1f", x + 0.1 }'); ps0=$(awk -v x="$dly" 'BEGIN { printf "%.1f", x - 0.1 }')
lk1=$(awk -v x="$lk" 'BEGIN { printf "%.3f", x + 0.001 }')
q() { sed 's/[.()|&]/\\&/g' <<<"$1"; }   # a figure or text as a literal in a pattern
# name, view (v or md), sed edit, the figure written (for the line's pattern), the committed one
cases="v_rise_1pct_up	v	s/(CLK => GCLK) = ($rise, /(CLK => GCLK) = ($up, /	$up	$rise
v_rise_1pct_down	v	s/(CLK => GCLK) = ($rise, /(CLK => GCLK) = ($down, /	$down	$rise
v_rise_step_up	v	s/(CLK => GCLK) = ($rise, /(CLK => GCLK) = ($(step "$rise" 0.0001), /	$(step "$rise" 0.0001)	$rise
v_rise_step_down	v	s/(CLK => GCLK) = ($rise, /(CLK => GCLK) = ($(step "$rise" -0.0001), /	$(step "$rise" -0.0001)	$rise
md_delay_step_up	md	/cell_rise, ps (slew 0.15 ns, load 0.008 pF)/s/| $dly |/| $ps1 |/	$ps1	$dly
md_delay_step_down	md	/cell_rise, ps (slew 0.15 ns, load 0.008 pF)/s/| $dly |/| $ps0 |/	$ps0	$dly
md_leakage_step_up	md	/leakage !CLK&!GATE (parked)/s/| $lk |/| $lk1 |/	$lk1	$lk"
while IFS=$'\t' read -r name view edit new old; do
  d=$run/$name; mkdir -p "$d"
  cp "$v" "$d/$cell.v"; cp "$md" "$d/$cell.md"
  src=$v; [ "$view" = md ] && src=$md
  edited "$src" "$d/$cell.$view" "$edit" 1 || { say "$name: FAIL the case cannot be made"; bad=1; continue; }
  scripts/views_check.sh "$cell" "$d/$cell.v" "$d/$cell.md" "$d/run" "${libs[0]}" "${libs[@]}" > "$d/views.rpt" 2>&1
  rc=$?
  line=$(tail -1 "$d/views.rpt")
  what="Verilog model"; [ "$view" = md ] && what=datasheet
  pattern="^views: FAIL $cell: the $what [^ ]* is not the one its Liberty gives \(line [0-9]+: committed '[^']*$(q "$new")[^']*', the Liberty gives '[^']*$(q "$old")[^']*'\)$"
  if [ $rc -ne 0 ] && grep -Eq -- "$pattern" <<<"$line"; then say "$name ($old -> $new) fails: $line"
  else say "$name ($old -> $new): FAIL, want a FAIL naming the line, got exit $rc: $line"; bad=1; fi
done <<<"$cases"
# unchanged: passes
d=$run/unchanged; mkdir -p "$d"
scripts/views_check.sh "$cell" "$v" "$md" "$d/run" "${libs[0]}" "${libs[@]}" > "$d/views.rpt" 2>&1
rc=$?; line=$(tail -1 "$d/views.rpt")
if [ $rc -eq 0 ] && [[ $line == "views: PASS "* ]]; then say "unchanged passes: $line"
else say "unchanged: FAIL, should pass: exit $rc: $line"; bad=1; fi
# the 1% up case through make: the step views.ok of a copy of the cell's views
mk=$run/make
mkdir -p "$mk/cells/icgtg"
cp "$run/v_rise_1pct_up/$cell.v" "$run/v_rise_1pct_up/$cell.md" "$mk/cells/icgtg/"
out=$(make --no-print-directory CELLROOT="$mk/cells" B="$mk/build" "$mk/build/$cell/views.ok" 2>&1); rc=$?
line=$(scripts/verdict.sh "$mk/build/$cell/views.rpt")
if [ $rc -ne 0 ] && [ ! -f "$mk/build/$cell/views.ok" ] && grep -q "(CLK => GCLK) = ($up, " <<<"$line"; then
  say "v_rise_1pct_up through make fails: $line"
else say "v_rise_1pct_up through make: FAIL, want views.ok refused, got exit $rc: $line"; bad=1; fi
say "$([ $bad -eq 0 ] && echo PASS || echo FAIL) every change of a view refused, the views as committed accepted ($((SECONDS - t0)) s)"
exit $bad
