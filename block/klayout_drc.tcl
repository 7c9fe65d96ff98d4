# klayout_drc.tcl GDS TOP DECK OUTDIR - the kit's KLayout deck (FEOL, BEOL, off-grid) on the
# routed bank; zero violations required. Writes OUTDIR/klayout.lyrdb, klayout.log,
# klayout_counts.txt and the report OUTDIR/klayout.rpt (last line the verdict). Requires a
# whole GDS (block/inputs.tcl), and of the deck's log and report the sections listed below.
# Python runs only as KLayout's host ($PYTHON_EXE with the klayout module), to copy pins.
set here [file dirname [file normalize [info script]]]
source $here/report.tcl
source $here/inputs.tcl
set report_step "block klayout drc"
if {[llength $argv] != 4} { fail "usage: klayout_drc.tcl GDS TOP DECK OUTDIR" }
lassign $argv gds top deck out
file mkdir $out
set out [file normalize $out]
report_start $out/klayout.rpt
gds_check $gds $top
if {![file readable $deck]} { fail "no DRC deck $deck" }
set py [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set pinned $out/pins_as_drawing.gds
set rep $out/klayout.lyrdb
set log $out/klayout.log
file delete -force $rep $log
if {[catch {exec $py $here/klayout_drc.py prep $gds $pinned $top 2>@1} msg]} { fail "prep: $msg" }
set thr [expr {[info exists env(NUM_CORES)] ? $env(NUM_CORES) : 2}]
set deckargs [list -rd input=$pinned -rd top_cell=$top -rd report=$rep -rd feol=true -rd beol=true -rd offgrid=true -rd thr=$thr]
set rc [catch {exec klayout -b -r $deck {*}$deckargs > $log 2>@1} msg]
if {$rc} { fail "klayout deck stopped (see $log): [lindex [split $msg \n] end]" }
# The deck's log must show it ran its FEOL, BEOL and off-grid sections and wrote its report,
# to its end.
set text [input_text $log "KLayout log"]
require_sections $text $log "KLayout log" {
  "DRC section" {^DRC section$}
  "FEOL section" {^FEOL section$}
  "BEOL section" {^BEOL section$}
  "OFFGRID-ANGLES section" {^OFFGRID-ANGLES section$}
  "line writing the report database" {^Writing report database: }
  "line 'Total elapsed' (its end)" {^Total elapsed: }
}
# The report: whole, of this top cell, with the rule categories and the items list.
set xml [input_text $rep "KLayout report"]
require_sections $xml $rep "KLayout report" [list \
  "<report-database>" {^<report-database>$} \
  "<top-cell>$top</top-cell>" "^\\s*<top-cell>[string map {. \\.} $top]</top-cell>\$" \
  "<categories>" {^\s*<categories>$} \
  "<items> list" {^\s*(<items>|<items/>)$} \
  "closing </report-database> (its end)" {^</report-database>\s*\Z}]
set ncat [regexp -all {<category>} $xml]
if {$ncat < 100} { fail "the report $rep lists only $ncat rule categories: the deck did not run its rules" }
# Counted per rule by the script that counts the cells' reports (it also checks that the
# FEOL, BEOL and off-grid rules are in the report); it exits 1 on any hit.
catch {exec tclsh [file join [file dirname $here] scripts lyrdb_count.tcl] $rep block 2>@1} counts
set counts [regsub {\nchild process exited abnormally$} $counts ""]
set f [open $out/klayout_counts.txt w]; puts $f $counts; close $f
report_line $counts
if {![regexp {(?n)^block: (\d+)$} $counts -> total]} { fail "the count of $rep gave no total: [lindex [split $counts \n] 0]" }
if {$total != 0} {
  set rules {}
  foreach l [split $counts \n] { if {[regexp {^\s+(\S+)\s+(\d+)$} $l -> r n]} { lappend rules "$n '$r'" } }
  fail "$total violations: [join $rules {, }] ($rep)"
}
pass "0 violations (feol beol offgrid) on $top"
