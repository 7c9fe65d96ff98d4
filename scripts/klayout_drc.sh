#!/bin/sh
# The kit's KLayout DRC deck (FEOL, BEOL and off-grid checks on) on one cell's GDS in
# each row context; the lyrdb is counted per rule by lyrdb_count.tcl.
# Usage: scripts/klayout_drc.sh CELL.gds CELL.lef RUNDIR REPORT
set -e
gds=$(realpath "$1"); lef=$(realpath "$2"); run=$3; report=$4
here=$(dirname "$(realpath "$0")")
deck=$PDK_ROOT/${PDK:-sky130A}/libs.tech/klayout/drc/sky130A_mr.drc
mkdir -p "$run"; run=$(realpath "$run")
status=0
counts=""
: > "$report.tmp"
for ctx in alone tapped array; do
  "${PYTHON_EXE:-python3}" "$here/klayout_context.py" "$gds" $ctx "$run/$ctx.gds"
  klayout -b -r "$deck" -rd feol=true -rd beol=true -rd offgrid=true -rd thr=1 \
      -rd input="$run/$ctx.gds" -rd top_cell=TOP -rd report="$run/$ctx.lyrdb" > "$run/$ctx.log" 2>&1
  tclsh "$here/lyrdb_count.tcl" "$run/$ctx.lyrdb" $ctx "$lef" >> "$report.tmp" || status=1
  counts="$counts${counts:+, }$(grep "^$ctx: " "$report.tmp" | tail -1 | sed 's/://')"
done
# the last line is the verdict; the report appears only when every context was counted
[ $status -eq 0 ] && v=PASS || v=FAIL
echo "klayout_drc: $v $(basename "$(dirname "$gds")") ($counts)" >> "$report.tmp"
mv "$report.tmp" "$report"
[ $status -eq 0 ] || echo "klayout_drc: KLayout DRC errors (see $report)" >&2
exit $status
