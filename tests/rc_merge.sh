#!/bin/bash
# scripts/rc_merge.tcl: the R+C netlist keeps the devices and resistors of the resistance
# extraction and takes its capacitors, each once, from the capacitance-only extraction.
#   - a written pair (cases/rc_merge): the capacitors land on A's heaviest subnode (A.n1)
#     and on B, with the capacitance-only values; resistors and devices are kept;
#   - a capacitance-only netlist that names a net the resistance extraction lacks: FAIL;
#   - a capacitor line ending in a "$" comment: merged like the others (bad input to the
#     merge: tests/checker_badinput.sh);
#   - every cell built (ours and the kit gates): per-net totals of rc.spice equal those of
#     the capacitance-only extraction beside it (counted here with awk, not with the
#     script's own code), and the raw extresist totals are printed beside them.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
run=build/tests/rc_merge; rm -rf "$run"; mkdir -p "$run"
fail=0
case=tests/cases/rc_merge
out=$(tclsh scripts/rc_merge.tcl $case/res.spice $case/cap.spice $run/out.spice)
want="Cm1 A.n1 B 0.2f|Cm2 A.n1 VSS 0.4f|Cm3 B VSS 0.15f|R0 A.t0 A.n1 20|X0 A.t0 B VSS VSS"
got=$(grep -E '^[CRX]' $run/out.spice | sed 's/ sky130.*//' | sort | paste -sd'|')
if [[ $out =~ ^rc_merge:\ PASS\  ]] && [ "$got" = "$(tr '|' '\n' <<<"$want" | sort | paste -sd'|')" ]; then
  echo "rc_merge: written pair merged as expected ($out)"
else
  echo "rc_merge: written pair: $out; got '$got', want '$want'"; fail=1
fi
sed 's/^C2 B VSS 0.15f/C2 B Z 0.15f/' $case/cap.spice > $run/cap_z.spice
out=$(tclsh scripts/rc_merge.tcl $case/res.spice $run/cap_z.spice $run/out_z.spice)
if [[ $out == *FAIL*"net Z"* ]]; then echo "rc_merge: an unknown net is refused ($out)"
else echo "rc_merge: an unknown net was not refused: $out"; fail=1; fi
# a "$" comment ending a line (ext2spice's "$ **FLOATING") leaves the capacitor in
sed 's/^C0 A B 0.2f$/C0 A B 0.2f $ **FLOATING/' $case/cap.spice > $run/cap_f.spice
out=$(tclsh scripts/rc_merge.tcl $case/res.spice $run/cap_f.spice $run/out_f.spice)
if [[ $out == "rc_merge: PASS 3 capacitors, 0.750 fF"* ]]; then echo "rc_merge: a capacitor with a '\$' comment is merged ($out)"
else echo "rc_merge: a capacitor with a '\$' comment: $out (want all 3 capacitors, 0.750 fF)"; fail=1; fi
# per-net totals: sum of every capacitor touching the net (subnode suffixes and # dropped)
totals() { awk '/^C/ { v = $4; sub(/f$/, "", v); for (i = 2; i <= 3; i++) { n = $i; sub(/[.#].*$/, "", n); s[n] += v } }
  END { for (n in s) printf "%s %.5f\n", n, s[n] }' "$1" | sort; }
n=0
for d in build/sky130_*/ext_rc; do
  [ -f "$d/cap.spice" ] && [ -f "$d/../rc.spice" ] || continue
  cell=$(basename "$(dirname "$d")"); n=$((n + 1))
  bad=$(join <(totals "$d/cap.spice") <(totals "$d/../rc.spice") -a1 -a2 -e MISSING |
        awk '$2 == "MISSING" || $3 == "MISSING" || ($2 - $3 > 1e-4 * ($2 + 1e-3)) || ($3 - $2 > 1e-4 * ($2 + 1e-3))')
  if [ -n "$bad" ]; then echo "rc_merge: $cell: totals differ from the capacitance-only extraction:"; echo "$bad" | head -5; fail=1
  else
    worst=$(join <(totals "$d/cap.spice") <(totals "$d/res.spice") | awk '$1 !~ /^(VNB|VPB|VPWR|VGND)$/ && $2 > 0.3 { r = $3 / $2; if (r > m) { m = r; w = $1 } } END { printf "%s %.2fx", w, m }')
    echo "rc_merge: $cell: every net's capacitance as the capacitance-only extraction (extresist alone: up to $worst)"
  fi
done
[ $n -gt 0 ] || { echo "rc_merge: no extracted cell in build/ (build one first)"; fail=1; }
exit $fail
