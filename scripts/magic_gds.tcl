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
gds write $env(OUT)
if {![file exists $env(OUT)] || [file size $env(OUT)] == 0} { fail "no GDS written" }
if {[catch {gds_structures $env(OUT)} names]} { fail "the GDS written is not whole: $names" }
if {$cell ni $names} { fail "the GDS written has no structure $cell (it has: $names)" }
puts "magic_gds: PASS $cell written ([file size $env(OUT)] bytes)"
quit -noprompt
