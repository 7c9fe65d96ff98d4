# Writes the GDS of one cell from its .mag (Magic derives implants, NPC and areaid.sc).
# Environment: MAG, OUT.
set mag [file normalize $env(MAG)]
if {![file readable $mag]} { puts stderr "magic_gds: no such layout $mag"; exit 2 }
set cell [file rootname [file tail $mag]]
# Read-only use: without this a cell that another Magic of a parallel make holds is opened
# read-only, and `lef write` then leaves out the LEF header (the output depended on timing).
locking disable
addpath [file dirname $mag]
# loaded by its path: by name, a cell the kit's search path also holds comes from the kit
if {[catch {load [file rootname $mag]} err]} { puts stderr "magic_gds: cannot load $mag: $err"; exit 2 }
# A copied kit cell carries GDS_FILE: Magic would then write the kit's bytes, not the drawing.
if {[property GDS_FILE] ne ""} { puts stderr "magic_gds: $cell carries a GDS_FILE property"; exit 1 }
# Only the ports go into the GDS as text. A label that is not a port (an internal net that
# the R+C extraction and the bench name) is written on its layer's text purpose (li1: 67/5)
# with a box of its size, and Magic reads such a text back as a port when the box comes
# first in the stream, as KLayout writes it (the flow's merged GDS): the block's extraction
# then made every internal net a pin of the cell. The kit's GDS names no internal net there.
proc ports_only {cell mag} {
  set ports {}
  select top cell
  for {set i [port first]} {$i >= 0} {set i [port $i next]} { lappend ports [port $i name] }
  # the cell's own labels as its .mag lists them ({name rect}), those with no "port" line
  set f [open $mag]; set lines [split [read $f] \n]; close $f
  set labs {}
  set sec ""
  foreach line $lines {
    if {[regexp {^<< (\S+) >>$} $line -> sec]} continue
    if {$sec ne "labels"} continue
    if {[regexp {^[fr]label \S+ (?:s )?(-?\d+ -?\d+ -?\d+ -?\d+) .* (\S+)$} $line -> rect name]} {
      lappend labs [list $name $rect 0]
    } elseif {[regexp {^port } $line] && [llength $labs]} { lset labs end 2 1 }
  }
  foreach l $labs {
    lassign $l name rect port
    if {$port} continue
    box values {*}[lmap v $rect {string cat $v i}]
    select clear; select area labels
    set under [lmap x [lindex [what -list] 1] {lindex $x 0}]
    if {![llength $under]} continue
    foreach u $under {
      if {$u in $ports} { puts "magic_gds: FAIL label $name of $cell cannot be removed without the port $u at $rect"; exit 1 }
    }
    delete
  }
  select top cell
  set bbox [box values]
  box values {*}$bbox; select clear; select area labels
  set left [lmap x [lindex [what -list] 1] {lindex $x 0}]
  select clear
  foreach u $left { if {$u ni $ports} { puts "magic_gds: FAIL label $u of $cell is no port and is left"; exit 1 } }
  set n 0
  for {set i [port first]} {$i >= 0} {set i [port $i next]} { incr n }
  if {$n != [llength $ports]} { puts "magic_gds: FAIL $cell had [llength $ports] ports, $n after its other labels were removed"; exit 1 }
}
ports_only $cell $mag
gds write $env(OUT)
# the log's last line is the verdict (Magic exits 0 after a Tcl error)
if {![file exists $env(OUT)] || [file size $env(OUT)] == 0} { puts "magic_gds: FAIL no GDS written"; exit 1 }
puts "magic_gds: PASS $cell written ([file size $env(OUT)] bytes)"
quit -noprompt
