# Writes the LEF abstract of one cell from its .mag.  Environment: MAG, OUT.  The .mag must
# read whole (scripts/mag_read.tcl), and the LEF written must read whole, its macro the
# cell (scripts/lef_read.tcl).  The log's last line is the verdict (Magic exits 0 after a
# Tcl error).
foreach v {MAG OUT} {
  if {![info exists env($v)]} { puts "magic_lef: FAIL $v is not set"; exit 2 }
}
set mag [file normalize $env(MAG)]
set cell [file rootname [file tail $mag]]
proc fail {msg} { puts "magic_lef: FAIL $msg"; exit 1 }
set here [file dirname [file normalize [info script]]]
source [file join $here mag_read.tcl]
source [file join $here lef_read.tcl]
# Read-only use: without this a cell that another Magic of a parallel make holds is opened
# read-only, and `lef write` then leaves out the LEF header (the output depended on timing).
locking disable
addpath [file dirname $mag]
if {[catch {mag::load $mag} err]} { fail $err }
lef write $env(OUT)
if {![file exists $env(OUT)] || [file size $env(OUT)] == 0} { fail "no LEF written" }
if {[catch {lef::read $env(OUT)} r]} { fail "the LEF written cannot be read: $r" }
if {[dict get $r macro] ne $cell} { fail "the LEF written holds macro [dict get $r macro], not $cell" }
puts "magic_lef: PASS $cell written ([file size $env(OUT)] bytes, [dict size [dict get $r pins]] pins)"
quit -noprompt
