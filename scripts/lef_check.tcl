# lef_check.tcl - the committed LEF of a cell must be the one Magic writes from its layout.
# Usage: tclsh lef_check.tcl CELL BUILT.lef COMMITTED.lef DEFINITION.tcl
# Both LEFs must read whole (scripts/lef_read.tcl), the committed one's macro must be the
# cell and its pins the ports of the cell's definition with their directions, and the two
# files must be equal line for line.  Prints the lines that differ (up to 20), then the
# verdict as the last line ("lef: PASS ..." or "lef: FAIL ..."); exits 1 on a FAIL.
source [file join [file dirname [file normalize [info script]]] lef_read.tcl]
proc fail {msg} { puts "lef: FAIL $msg"; exit 1 }
if {[llength $argv] != 4} { fail "usage: tclsh lef_check.tcl CELL BUILT.lef COMMITTED.lef DEFINITION.tcl" }
lassign $argv cell built committed deffile
if {[catch {lef::read $built} b]} { fail "the LEF Magic wrote for $cell cannot be read: $b" }
if {[catch {lef::read $committed} c]} { fail "the committed LEF of $cell cannot be read: $c" }
if {[dict get $c macro] ne $cell} { fail "the committed LEF $committed holds macro [dict get $c macro], not $cell" }
if {![file exists $deffile]} { fail "no definition $deffile for $cell" }
if {[catch {source $deffile} err] || ![info exists def(ports)] || [llength $def(ports)] % 3} {
  fail "the definition $deffile gives no ports (name direction use ...)"
}
set pins [dict get $c pins]
foreach {name dir use} $def(ports) {
  if {![dict exists $pins $name]} { fail "the committed LEF of $cell has no pin $name (its definition's port)" }
  set d [dict get $pins $name direction]
  if {$d ne [string toupper $dir]} { fail "the committed LEF of $cell gives pin $name DIRECTION $d; its definition says $dir" }
  dict unset pins $name
}
if {[dict size $pins]} { fail "the committed LEF of $cell has pins its definition has not: [dict keys $pins]" }
# line for line
set f [open $built]; set bl [split [read $f] \n]; close $f
set f [open $committed]; set cl [split [read $f] \n]; close $f
set first ""
set shown 0
for {set i 0} {$i < max([llength $bl], [llength $cl])} {incr i} {
  set x [lindex $cl $i]; set y [lindex $bl $i]
  if {$x eq $y} continue
  if {$first eq ""} { set first "line [expr {$i + 1}]: committed '[string trim $x]', Magic writes '[string trim $y]'" }
  if {[incr shown] <= 20} { puts "line [expr {$i + 1}]: committed: $x\n    Magic writes: $y" }
}
if {$first ne ""} {
  fail "the committed LEF of $cell differs from its layout ([expr {$shown == 1 ? {one line differs} : "$shown lines differ"}]; first $first)"
}
puts "lef: PASS $cell committed LEF is the one Magic writes ([dict size [dict get $c pins]] pins, as its definition)"
