#!/bin/bash
# Bad input to the sign-off summary (scripts/summary.tcl): in a copy of what it reads from
# the main build (each cell's Magic DRC, KLayout DRC, LVS and XOR reports, the regenerated
# Liberty, the routed block's verdicts), one input of one cell at a time removed, emptied,
# cut half-way (its first half of bytes) and garbled in its verdict line; each must stop the
# summary with one line naming the file, and the copy as made must give the summary.
# Usage: tests/summary_badinput.sh   (after the sign-off, the routed block and libcheck)
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
run=build/tests/summary_badinput
rm -rf "$run"; mkdir -p "$run"
cells=$(make -s --no-print-directory list-cells)
corners="tt_025C_1v80 ss_100C_1v60"
cell=sky130_fcg_sc_hd__icgtg_1
reports="drc_magic.rpt drc_klayout.rpt lvs.rpt xor.rpt"
fail=0; n=0
copy() {
  rm -rf "$run/b"; mkdir -p "$run/b/lib" "$run/b/block"
  for c in $cells; do
    mkdir -p "$run/b/$c"
    for r in $reports; do cp "build/$c/$r" "$run/b/$c/" || return 1; done
  done
  for k in $corners; do cp "build/lib/sky130_fcg_sc_hd__$k.lib" "$run/b/lib/" || return 1; done
  cp build/block/signoff.txt "$run/b/block/"
}
copy || { echo "summary_badinput: FAIL the main build's reports are not all there (run the sign-off, libcheck and the block)"; exit 1; }
tclsh scripts/summary.tcl "$run/b" "$cells" "$corners" > "$run/summary.md" 2> "$run/err" \
  && grep -q "^| $cell | 0/0 | 0/0/0 |" "$run/summary.md" \
  || { echo "summary_badinput: FAIL the summary of the build as made: $(head -1 "$run/err")"; exit 1; }
# expect <what> <file in the copy> <how> <pattern>
spoil() {
  local f=$1 how=$2
  case $how in
    removed) rm -f "$f" ;;
    empty) : > "$f" ;;
    cut) perl -0777 -i -ne 'print substr($_, 0, int(length($_) / 2))' "$f" ;;
    garbled) perl -0pi -e 's/(\n[^\n]*): PASS ([^\n]*\n?)$/$1: PAS $2/ or s/(leakage_power[^}]*?value : [0-9.]+)/${1}O/ or die' "$f" ;;
  esac
}
for spec in "$cell/drc_magic.rpt|does not end with a 'magic_drc: PASS' verdict" \
            "$cell/drc_klayout.rpt|does not end with a 'klayout_drc: PASS' verdict" \
            "$cell/lvs.rpt|does not end with a 'netgen_lvs: PASS' verdict" \
            "$cell/xor.rpt|does not end with a 'klayout_xor: PASS' verdict" \
            "lib/sky130_fcg_sc_hd__ss_100C_1v60.lib|cannot be read"; do
  f=${spec%%|*}; want=${spec#*|}
  for how in removed empty cut garbled; do
    n=$((n + 1))
    copy; spoil "$run/b/$f" $how 2>/dev/null || { echo "summary_badinput: FAIL $f could not be $how"; fail=1; continue; }
    case $how in
      removed) pat="no report .*/$f" ;;
      empty) pat=$([ "${f#lib/}" != "$f" ] && echo "the Liberty .*/$f is empty" || echo ".*/$f does not end with") ;;
      *) pat=".*/$f(:)? ($want|.*cannot be read|.*is not a number)" ;;
    esac
    out=$(tclsh scripts/summary.tcl "$run/b" "$cells" "$corners" 2>&1 > /dev/null); rc=$?
    if [ $rc -ne 0 ] && [ "$(grep -c . <<<"$out")" -eq 1 ] && grep -Eq "^summary: $pat" <<<"$out"; then
      echo "summary_badinput: $f $how -> $out"
    else
      echo "summary_badinput: FAIL $f $how: want one line 'summary: $pat', got rc=$rc: $(head -2 <<<"$out")"; fail=1
    fi
  done
done
echo "summary_badinput: $([ $fail -eq 0 ] && echo PASS || echo FAIL) $n cases"
exit $fail
