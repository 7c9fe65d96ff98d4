# Magic full DRC of one cell in the contexts a row gives it, counted flat.
# Environment: MAG (the cell), REPORT (file to write).
#   tapped: sky130_fd_sc_hd__tapvpwrvgnd_1 | cell | tapvpwrvgnd_1
#   array : three rows, the second flipped, so the cell shares its VPWR rail with the row
#           above it and its VGND rail with the row below it: the cell beside itself and
#           beside the kit's dfxtp_1, between tap cells.
# Exits 1 when any context has an error, or when the cell cannot be read whole
# (scripts/mag_read.tcl); the report lists every rule with its count, its last line the
# verdict.
foreach v {MAG REPORT} {
  if {![info exists env($v)]} { puts stderr "magic_drc: $v is not set"; exit 2 }
}
set mag [file normalize $env(MAG)]
set cell [file rootname [file tail $mag]]
# A cell that cannot be checked fails with a report of one verdict line saying why.
proc fail {msg} {
  set f [open $::env(REPORT).tmp w]
  puts $f "magic_drc: FAIL $msg"
  close $f
  file rename -force $::env(REPORT).tmp $::env(REPORT)
  puts stderr "magic_drc: $msg"
  exit 1
}
source [file join [file dirname [file normalize [info script]]] mag_read.tcl]
set kitmag $env(PDK_ROOT)/$env(PDK)/libs.ref/sky130_fd_sc_hd/mag
# Read-only use: without this a cell that another Magic of a parallel make holds is opened
# read-only, and `lef write` then leaves out the LEF header (the output depended on timing).
locking disable
addpath [file dirname $mag]
addpath $kitmag
set tap sky130_fd_sc_hd__tapvpwrvgnd_1
set dff sky130_fd_sc_hd__dfxtp_1
if {[catch {mag::load $mag} err]} { fail $err }
snap internal
# width of a cell in internal units, from its FIXED_BBOX
proc width {c} {
  load $c
  return [lindex [property FIXED_BBOX] 2]
}
set wcell [width $cell]
if {$wcell eq "" || $wcell % 92} { fail "$cell width $wcell is not a multiple of the 0.46 um site" }
set H 544
# place a row of cells at y (flipped rows mirror about their bottom edge at y)
proc row {top cells y flip} {
  load $top
  set x 0
  foreach c $cells {
    set w [width $c]
    load $top
    if {$flip} {
      box ${x}i [expr {$y - $::H}]i ${x}i [expr {$y - $::H}]i
      getcell $c v
    } else {
      box ${x}i ${y}i ${x}i ${y}i
      getcell $c
    }
    incr x $w
  }
}
proc context {name rows} {
  load ${name}_h -force
  foreach {cells y flip} $rows { row ${name}_h $cells $y $flip }
  load ${name}_h
  select top cell
  flatten ${name}_flat
  load ${name}_flat
  select top cell
  drc style drc(full)
  drc check
  drc catchup
  set total 0
  set lines {}
  foreach {why boxes} [drc listall why] {
    lappend lines [format "  %-70s %d" $why [llength $boxes]]
    incr total [llength $boxes]
  }
  return [list $total $lines]
}
set results {}
lappend results tapped [context tapped [list [list $tap $cell $tap] 0 0]]
lappend results array  [context array  [list \
    [list $tap $cell $cell $dff $cell $tap] 0 0 \
    [list $tap $dff $cell $cell $tap] [expr {2*$H}] 1 \
    [list $tap $cell $dff $cell $tap] [expr {2*$H}] 0]]
# The report is written whole at the end, its last line the verdict: a run that stops
# half-way leaves none (Magic exits 0 after a Tcl error).
set f [open $env(REPORT).tmp w]
puts $f "Magic DRC, style drc(full), flattened: $cell"
set bad 0
set counts {}
foreach {ctx r} $results {
  lassign $r total lines
  puts $f "$ctx: $total"
  foreach l $lines { puts $f $l }
  incr bad $total
  lappend counts "$ctx $total"
}
puts $f "magic_drc: [expr {$bad ? {FAIL} : {PASS}}] $cell $bad errors ([join $counts {, }])"
close $f
file rename -force $env(REPORT).tmp $env(REPORT)
if {$bad} { puts stderr "magic_drc: $cell has Magic DRC errors (see $env(REPORT))"; exit 1 }
quit -noprompt
