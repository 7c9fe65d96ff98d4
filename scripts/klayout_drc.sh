#!/bin/sh
# The kit's KLayout DRC deck (FEOL, BEOL and off-grid checks on) on one cell's GDS in
# each row context; the lyrdb is counted per rule by lyrdb_count.tcl.
# Usage: scripts/klayout_drc.sh CELL.gds CELL.lef RUNDIR REPORT
# The report's last line is the verdict. Inputs that cannot be read whole (the GDS, the LEF
# whose pins the li.6 hits are listed on, a context, the deck's run, its lyrdb) fail it with
# one line saying why; the GDS and the LEF are read before the deck runs.
set -u
[ $# -eq 4 ] || { echo "klayout_drc: usage: klayout_drc.sh CELL.gds CELL.lef RUNDIR REPORT" >&2; exit 2; }
run=$3; report=$4
here=$(dirname "$(realpath "$0")")
deck=$PDK_ROOT/${PDK:-sky130A}/libs.tech/klayout/drc/sky130A_mr.drc
: > "$report.tmp" || exit 2
# fail WHY: the report is that one verdict line
fail() {
  echo "klayout_drc: FAIL $*" >> "$report.tmp"; mv "$report.tmp" "$report"
  echo "klayout_drc: $*" >&2; exit 1
}
gds=$(realpath -e "$1" 2>/dev/null) || fail "no GDS $1"
lef=$(realpath -e "$2" 2>/dev/null) || fail "no LEF $2"
why=$(tclsh "$here/lef_read.tcl" "$lef" 2>&1) || fail "$(echo "$why" | tail -1 | sed 's/^lef_read: //')"
mkdir -p "$run" && run=$(realpath "$run") || fail "no run folder $3"
status=0
counts=""
for ctx in alone tapped array; do
  rm -f "$run/$ctx.gds"
  why=$("${PYTHON_EXE:-python3}" "$here/klayout_context.py" "$gds" $ctx "$run/$ctx.gds" 2>&1) \
    || fail "$ctx: $(echo "$why" | tail -1)"
  # a builder that exits 0 half-way leaves no context for the deck, which would find no hit
  [ -s "$run/$ctx.gds" ] || fail "$ctx: the context builder wrote no GDS $run/$ctx.gds"
  rm -f "$run/$ctx.lyrdb"
  klayout -b -r "$deck" -rd feol=true -rd beol=true -rd offgrid=true -rd thr=1 \
      -rd input="$run/$ctx.gds" -rd top_cell=TOP -rd report="$run/$ctx.lyrdb" > "$run/$ctx.log" 2>&1 \
    || fail "$ctx: the deck stopped (exit $?, see $run/$ctx.log)"
  # lyrdb_count: exit 0 no hit, 1 hits (counted), else the report could not be counted
  out=$(tclsh "$here/lyrdb_count.tcl" "$run/$ctx.lyrdb" $ctx "$lef" 2>&1); rc=$?
  case $rc in
    0) ;;
    1) status=1 ;;
    *) fail "$ctx: $(echo "$out" | tail -1)" ;;
  esac
  echo "$out" >> "$report.tmp"
  counts="$counts${counts:+, }$(echo "$out" | grep "^$ctx: " | sed 's/://')"
done
# the last line is the verdict; the report appears only when every context was counted
[ $status -eq 0 ] && v=PASS || v=FAIL
echo "klayout_drc: $v $(basename "$(dirname "$gds")") ($counts)" >> "$report.tmp"
mv "$report.tmp" "$report"
[ $status -eq 0 ] || echo "klayout_drc: KLayout DRC errors (see $report)" >&2
exit $status
