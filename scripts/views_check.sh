#!/bin/bash
# The Verilog model and the datasheet of one cell, regenerated from the committed Liberty
# (scripts/verilog_model.tcl from the typical corner's file, scripts/datasheet.tcl from
# every corner's), must equal the committed ones line for line (the model's specify delays
# are the Liberty's), and the committed model must compile with its specify block.
# Usage: scripts/views_check.sh CELL CELL.v CELL.md RUNDIR TYPICAL.lib LIB...
# Prints what differs; the last line is the verdict, "views: PASS ..." or "views: FAIL
# <cell>: <why>"; exit 1 on a FAIL.  Required, none optional: both committed views, not
# empty; every Liberty file, read whole by the generators (they name what is missing).
set -u
[ $# -ge 6 ] || { echo "views: FAIL usage: views_check.sh CELL CELL.v CELL.md RUNDIR TYPICAL.lib LIB..."; exit 1; }
cell=$1 v=$2 md=$3 run=$4 typ=$5
shift 5
here=$(dirname "$0")
fail() { echo "views: FAIL $cell: $*"; exit 1; }
for f in "$v" "$md"; do
  [ -f "$f" ] || fail "no committed view $f"
  [ -s "$f" ] || fail "the committed view $f is empty"
done
for f in "$typ" "$@"; do
  [ -f "$f" ] || fail "no Liberty $f"
  [ -s "$f" ] || fail "the Liberty $f is empty"
done
mkdir -p "$run" || fail "no run folder $run"
rm -f "$run/$cell.v" "$run/$cell.md"
out=$(tclsh "$here/verilog_model.tcl" "$cell" "$typ" "$run/$cell.v" 2>&1) \
  || fail "the Verilog model cannot be made from $typ: $(tail -1 <<<"$out")"
echo "$out"
out=$(tclsh "$here/datasheet.tcl" "$cell" "$run/$cell.md" "$@" 2>&1) \
  || fail "the datasheet cannot be made from $*: $(tail -1 <<<"$out")"
echo "$out"
# the first line where COMMITTED and REGENERATED differ; exit 1 when they are equal
first_diff() {
  cmp -s "$1" "$2" && return 1
  awk 'NR == FNR { a[FNR] = $0; n = FNR; next } { b[FNR] = $0; m = FNR }
       END { for (i = 1; i <= (n > m ? n : m); i++)
               if (!(i in a) || !(i in b) || a[i] != b[i]) {
                 printf "line %d: committed %s, the Liberty gives %s\n", i,
                   (i in a) ? "\047" a[i] "\047" : "nothing", (i in b) ? "\047" b[i] "\047" : "nothing"; exit }
             print "the last line ends otherwise" }' "$1" "$2"
}
if d=$(first_diff "$v" "$run/$cell.v"); then
  diff -u "$v" "$run/$cell.v"
  fail "the Verilog model $v is not the one its Liberty gives ($d)"
fi
if d=$(first_diff "$md" "$run/$cell.md"); then
  diff -u "$md" "$run/$cell.md"
  fail "the datasheet $md is not the one its Liberty gives ($d)"
fi
iverilog -gspecify -o "$run/model.vvp" "$v" > "$run/iverilog.log" 2>&1 \
  || fail "the model $v does not compile: $(grep -m1 -i error "$run/iverilog.log" || tail -1 "$run/iverilog.log")"
echo "views: PASS the Verilog model and datasheet of $cell follow the Liberty; the model compiles"
