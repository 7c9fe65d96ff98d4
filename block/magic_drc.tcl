# magic_drc.tcl GDS TOP OUTDIR - Magic full-style DRC of the routed bank's merged GDS,
# flattened so that every error counts (drc count on a hierarchical top reports 0).
# Requires a whole GDS (block/inputs.tcl) and Magic's result in the form magic_drc_run.tcl
# writes it (below). Magic's own output: OUTDIR/magic.log. Report: OUTDIR/magic.rpt (last line
# the verdict).
set here [file dirname [file normalize [info script]]]
source $here/report.tcl
source $here/inputs.tcl
set report_step "block magic drc"
if {[llength $argv] != 3} { fail "usage: magic_drc.tcl GDS TOP OUTDIR" }
lassign $argv gds top out
file mkdir $out
set out [file normalize $out]
report_start $out/magic.rpt
if {![info exists env(PDK_ROOT)]} { fail "PDK_ROOT not set" }
set pdk [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
set rc $env(PDK_ROOT)/$pdk/libs.tech/magic/$pdk.magicrc
set nstruct [gds_check $gds $top]
if {![file readable $rc]} { fail "no Magic setup $rc" }
set res $out/magic_drc.txt
file delete -force $res
set env(MAGIC_GDS) [file normalize $gds]
set env(MAGIC_TOP) $top
set env(MAGIC_OUT) $res
# Magic writes scratch files in the current folder: run it in OUTDIR.
cd $out
catch {exec magic -dnull -noconsole -rcfile $rc $here/magic_drc_run.tcl < /dev/null > $out/magic.log 2>@1}
if {![file exists $res]} { fail "Magic wrote no result $res (see $out/magic.log)" }
# The result: "<count><TAB><rule>" lines, then "cells N", then "total N" as its last line;
# every line one of these, and the rule counts adding up to the total.
set text [input_text $res "Magic DRC result"]
set sum 0
set lines [split [string trimright $text \n] \n]
foreach line $lines {
  if {[regexp {^(\d+)\t(\S.*)$} $line -> n r]} { incr sum $n; continue }
  if {[regexp {^cells (\d+)$} $line -> ncells]} continue
  if {[regexp {^total (\d+)$} $line -> total]} continue
  fail "Magic DRC result $res is garbled: '$line' is no rule count, cells or total line"
}
if {![info exists ncells]} { fail "Magic DRC result $res has no cells line (cut short or garbled?)" }
if {![info exists total] || ![regexp {^total \d+$} [lindex $lines end]]} {
  fail "Magic DRC result $res does not end with its total line (cut short or garbled?)"
}
if {$sum != $total} { fail "Magic DRC result $res is garbled: its rule counts add up to $sum, its total says $total" }
report_line [string trim $text]
if {$ncells < $nstruct} { fail "Magic read $ncells cells of the $nstruct structures in $gds" }
if {$total != 0} {
  set rules {}
  foreach line $lines { if {[regexp {^(\d+)\t(.*)$} $line -> n r]} { lappend rules "$n x $r" } }
  fail "$total errors: [join $rules {; }] ($res)"
}
pass "0 errors (drc(full), flattened, $ncells cells read) on $top"
