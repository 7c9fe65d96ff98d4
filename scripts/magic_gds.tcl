# Writes the GDS of one cell from its .mag (Magic derives implants, NPC and areaid.sc).
# Environment: MAG, OUT.  The .mag must read whole (scripts/mag_read.tcl), and the GDS
# written must be whole: records of a valid length up to ENDLIB, and a structure named
# after the cell.  The log's last line is the verdict (Magic exits 0 after a Tcl error).
foreach v {MAG OUT} {
  if {![info exists env($v)]} { puts "magic_gds: FAIL $v is not set"; exit 2 }
}
set mag [file normalize $env(MAG)]
set cell [file rootname [file tail $mag]]
proc fail {msg} { puts "magic_gds: FAIL $msg"; exit 1 }
source [file join [file dirname [file normalize [info script]]] mag_read.tcl]

# The structure names of a GDS file, or an error saying where it stops being one.
proc gds_structures {path} {
  set f [open $path rb]; set data [read $f]; close $f
  set n [string length $data]
  set p 0
  set names {}
  while {1} {
    if {$p + 4 > $n} { error "$path ends at byte $p without ENDLIB" }
    binary scan $data @${p}SuSu len type
    if {$len < 4 || $len % 2 || $p + $len > $n} { error "$path: record at byte $p has length $len" }
    # STRNAME (0x0606): the name of a structure
    if {$type == 0x0606} { lappend names [string trimright [string range $data [expr {$p + 4}] [expr {$p + $len - 1}]] "\0"] }
    incr p $len
    # ENDLIB (0x0400)
    if {$type == 0x0400} break
  }
  return $names
}

# Read-only use: without this a cell that another Magic of a parallel make holds is opened
# read-only, and `lef write` then leaves out the LEF header (the output depended on timing).
locking disable
addpath [file dirname $mag]
if {[catch {mag::load $mag} err]} { fail $err }
# A copied kit cell carries GDS_FILE: Magic would then write the kit's bytes, not the drawing.
if {[property GDS_FILE] ne ""} { fail "$cell carries a GDS_FILE property" }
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
      if {$u in $ports} { fail "label $name of $cell cannot be removed without the port $u at $rect" }
    }
    delete
  }
  select top cell
  set bbox [box values]
  box values {*}$bbox; select clear; select area labels
  set left [lmap x [lindex [what -list] 1] {lindex $x 0}]
  select clear
  foreach u $left { if {$u ni $ports} { fail "label $u of $cell is no port and is left" } }
  set n 0
  for {set i [port first]} {$i >= 0} {set i [port $i next]} { incr n }
  if {$n != [llength $ports]} { fail "$cell had [llength $ports] ports, $n after its other labels were removed" }
}
ports_only $cell $mag
gds write $env(OUT)
if {![file exists $env(OUT)] || [file size $env(OUT)] == 0} { fail "no GDS written" }
if {[catch {gds_structures $env(OUT)} names]} { fail "the GDS written is not whole: $names" }
if {$cell ni $names} { fail "the GDS written has no structure $cell (it has: $names)" }
puts "magic_gds: PASS $cell written ([file size $env(OUT)] bytes)"
quit -noprompt
