#!/bin/bash
# lyrdb_count.tcl on a report written for the test: every hit counts, the li.6 hit that
# lies on a LEF pin is listed in its own section, and the verdict is a failure.
set -u
c=$(dirname "$0")/cases/lyrdb_li6
out=$(tclsh "$(dirname "$0")/../scripts/lyrdb_count.tcl" "$c/report.lyrdb" alone "$c/cell.lef"); rc=$?
[ $rc -eq 1 ] || { echo "lyrdb_li6: exit $rc, want 1"; exit 1; }
diff <(echo "$out") "$c/expected" || { echo "lyrdb_li6: output differs from expected"; exit 1; }
echo "lyrdb_li6: 3 hits counted, 1 li.6 on LEF pin A listed"
