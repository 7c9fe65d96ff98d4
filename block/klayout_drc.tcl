# klayout_drc.tcl GDS TOP DECK OUTDIR - the kit's KLayout deck (FEOL, BEOL, off-grid) on the
# routed bank; zero violations required. Writes OUTDIR/klayout.lyrdb, klayout_counts.txt and
# the report OUTDIR/klayout.rpt (last line the verdict).
# Python runs only as KLayout's host ($PYTHON_EXE with the klayout module), to copy pins.
set here [file dirname [file normalize [info script]]]
source $here/report.tcl
set report_step "block klayout drc"
if {[llength $argv] != 4} { fail "usage: klayout_drc.tcl GDS TOP DECK OUTDIR" }
lassign $argv gds top deck out
file mkdir $out
set out [file normalize $out]
report_start $out/klayout.rpt
foreach f [list $gds $deck] { if {![file readable $f]} { fail "missing $f" } }
set py [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set pinned $out/pins_as_drawing.gds
set rep $out/klayout.lyrdb
file delete -force $rep
if {[catch {exec $py $here/klayout_drc.py prep $gds $pinned $top 2>@1} msg]} { fail "prep: $msg" }
set thr [expr {[info exists env(NUM_CORES)] ? $env(NUM_CORES) : 2}]
if {[catch {exec klayout -b -r $deck -rd input=$pinned -rd top_cell=$top -rd report=$rep \
      -rd feol=true -rd beol=true -rd offgrid=true -rd thr=$thr > $out/klayout.log 2>@1} msg]} {
  fail "klayout deck stopped (see $out/klayout.log): [lindex [split $msg \n] end]"
}
if {![file exists $rep]} { fail "the deck wrote no report $rep" }
# The deck must have run its FEOL and BEOL sections, not just loaded.
set f [open $out/klayout.log]; set log [read $f]; close $f
foreach sect {FEOL BEOL OFFGRID-ANGLES} {
  if {![regexp -line "^$sect section\$" $log]} { fail "the deck log shows no $sect section ($out/klayout.log)" }
}
set f [open $rep]; set ncat [regexp -all {<category>} [read $f]]; close $f
if {$ncat < 100} { fail "the report lists only $ncat rule categories: the deck did not run its rules" }
# Counted per rule by the script that counts the cells' reports (it also checks that the
# FEOL, BEOL and off-grid rules are in the report); it exits 1 on any hit.
catch {exec tclsh [file join [file dirname $here] scripts lyrdb_count.tcl] $rep block 2>@1} counts
set counts [regsub {\nchild process exited abnormally$} $counts ""]
set f [open $out/klayout_counts.txt w]; puts $f $counts; close $f
report_line $counts
if {![regexp {(?n)^block: (\d+)$} $counts -> total]} { fail "count: $counts" }
if {$total != 0} {
  set rules {}
  foreach l [split $counts \n] { if {[regexp {^\s+(\S+)\s+(\d+)$} $l -> r n]} { lappend rules "$n '$r'" } }
  fail "$total violations: [join $rules {, }] ($rep)"
}
pass "0 violations (feol beol offgrid) on $top"
