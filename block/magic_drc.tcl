# magic_drc.tcl GDS TOP OUTDIR - Magic full-style DRC of the routed bank's merged GDS,
# flattened so that every error counts (drc count on a hierarchical top reports 0).
# Report: OUTDIR/magic.rpt (last line the verdict).
set here [file dirname [file normalize [info script]]]
source $here/report.tcl
set report_step "block magic drc"
if {[llength $argv] != 3} { fail "usage: magic_drc.tcl GDS TOP OUTDIR" }
lassign $argv gds top out
file mkdir $out
set out [file normalize $out]
report_start $out/magic.rpt
if {![info exists env(PDK_ROOT)]} { fail "PDK_ROOT not set" }
set pdk [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
set rc $env(PDK_ROOT)/$pdk/libs.tech/magic/$pdk.magicrc
foreach f [list $gds $rc] { if {![file readable $f]} { fail "missing $f" } }
set res $out/magic_drc.txt
file delete -force $res
set env(MAGIC_GDS) [file normalize $gds]
set env(MAGIC_TOP) $top
set env(MAGIC_OUT) $res
# Magic writes scratch files in the current folder: run it in OUTDIR.
cd $out
catch {exec magic -dnull -noconsole -rcfile $rc $here/magic_drc_run.tcl < /dev/null > $out/magic_drc.log 2>@1}
if {![file exists $res]} { fail "magic wrote no result (see $out/magic_drc.log)" }
set f [open $res]; set text [read $f]; close $f
if {![regexp {total (\d+)} $text -> total] || ![regexp {cells (\d+)} $text -> ncells]} {
  fail "incomplete result $res"
}
report_line [string trim $text]
if {$ncells < 3} { fail "only $ncells cells read from $gds" }
if {$total != 0} {
  set rules {}
  foreach line [split $text \n] { if {[regexp {^(\d+)\t(.*)$} $line -> n r]} { lappend rules "$n x $r" } }
  fail "$total errors: [join $rules {; }] ($res)"
}
pass "0 errors (drc(full), flattened, $ncells cells read) on $top"
