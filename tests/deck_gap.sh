#!/bin/bash
# A known gap of the kit's KLayout deck, kept as a test that shows it: the diffusion strip of
# tests/cases/deck_gap/case.txt widened by one 5 nm step toward a neighbouring gate's poly
# (and its poly contact) goes through the real make steps drc_magic.ok and drc_klayout.ok on
# a copy (CELLROOT, B in a run folder). Magic must fail on exactly the listed rules; the
# kit's deck must report no hit (it has no such rule). The cell as drawn passes both in the
# sign-off stage. When the deck starts to catch it, or Magic stops, this test fails: the gap
# closed or our sign-off lost it, and README.md and UNMET.md must say so.
# Usage: tests/deck_gap.sh
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
run=build/tests/deck_gap
rm -rf "$run"; mkdir -p "$run/cells"
line=$(grep -v '^#' tests/cases/deck_gap/case.txt | grep .)
[ "$(wc -l <<<"$line")" -eq 1 ] || { echo "deck_gap: FAIL tests/cases/deck_gap/case.txt must hold one case"; exit 1; }
read -r cell layer x0 y0 x1 y1 n0 m0 n1 m1 rules <<<"$line"
[ -n "$rules" ] || { echo "deck_gap: FAIL the case line is short: $line"; exit 1; }
base=${cell#sky130_fcg_sc_hd__}; base=${base%_*}
[ -f "cells/$base/$cell.mag" ] || { echo "deck_gap: FAIL no cell $cell"; exit 1; }
cp -r "cells/$base" "$run/cells/"
mag=$run/cells/$base/$cell.mag
# the rectangle must be the drawn one, under its layer, and appear once
awk -v l="<< $layer >>" -v r="rect $x0 $y0 $x1 $y1" -v n="rect $n0 $m0 $n1 $m1" '
  /^<< / { in_l = ($0 == l) } { if (in_l && $0 == r) { $0 = n; hits++ } print }
  END { if (hits != 1) exit 1 }' "cells/$base/$cell.mag" > "$mag" \
  || { echo "deck_gap: FAIL $cell has no $layer rect $x0 $y0 $x1 $y1 (or it has two)"; exit 1; }
b=$run/build/$cell
make --no-print-directory -k -j2 -C "$root" CELLROOT="$run/cells" B="$run/build" "$b/drc_magic.ok" "$b/drc_klayout.ok" > "$run/make.log" 2>&1
for r in drc_magic drc_klayout; do
  tail -1 "$b/$r.rpt" 2>/dev/null | grep -Eq "^[a-z_]+: (PASS|FAIL)" || { echo "deck_gap: FAIL $r gave no verdict (see $run/make.log)"; exit 1; }
done
# the rules Magic names, "(rule)" at a line's end before its count
got=$(sed -n -E 's/^  .*\(([a-z0-9.]+)\) +[0-9]+$/\1/p' "$b/drc_magic.rpt" | sort -u | tr '\n' ' ' | sed 's/ $//')
want=$(tr ' ' '\n' <<<"$rules" | sort -u | tr '\n' ' ' | sed 's/ $//')
bad=0
if [ -f "$b/drc_magic.ok" ]; then echo "deck_gap: FAIL Magic no longer catches the widened strip: our sign-off lost it"; bad=1
elif [ "$got" != "$want" ]; then echo "deck_gap: FAIL Magic names '$got', not '$want'"; bad=1; fi
if [ ! -f "$b/drc_klayout.ok" ]; then
  echo "deck_gap: FAIL the kit's deck now catches it ($(tail -1 "$b/drc_klayout.rpt")): the gap closed, update README.md and UNMET.md"; bad=1
fi
[ $bad -eq 0 ] && echo "deck_gap: PASS the gap shown: $cell's $layer widened 5 nm: Magic $(tail -1 "$b/drc_magic.rpt" | sed 's/^magic_drc: FAIL //') on $got; the kit's deck $(tail -1 "$b/drc_klayout.rpt" | sed 's/^klayout_drc: PASS [^ ]* //')"
exit $bad
