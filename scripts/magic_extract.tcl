# Magic extraction of one cell, run in its own run folder: every file Magic makes (.ext,
# .res.ext, .sim, .nodes) is written there, never beside the .mag (the source tree or the
# kit's install, where parallel runs would share and overwrite them).
# Environment: MAG (the .mag, which must read whole: scripts/mag_read.tcl), OUT (spice to
# write), MODE lvs | rc.
#   lvs: `extract unique` then `ext2spice lvs` (a cut wire that keeps its label on both
#        pieces shows as NAME_uq0 instead of being rejoined by name).
#   rc : resistance and capacitance extraction for simulation: devices and resistors from
#        extresist, capacitors from a capacitance-only extraction of the same layout, each
#        counted once (scripts/rc_merge.tcl: extresist alone counts a labelled net's
#        coupling about twice and moves an unlabelled net's coupling to the substrate, so
#        our cells and the kit's were not extracted alike).
# The netlist is written in the run folder and moved to OUT only when it passes, so a
# netlist already at OUT stays as it was after a failure. A bad input (a variable not set,
# an unknown MODE, a .mag missing, empty, cut short or with a line that does not read)
# stops the run with one line naming it, before anything is extracted.
foreach v {MAG OUT MODE} {
  if {![info exists env($v)] || $env($v) eq ""} { puts "magic_extract: FAIL $v is not set"; exit 2 }
}
if {$env(MODE) ni {lvs rc}} { puts "magic_extract: FAIL MODE must be lvs or rc, not '$env(MODE)'"; exit 2 }
set mag [file normalize $env(MAG)]
set cell [file rootname [file tail $mag]]
set new [file join [pwd] extract.new.spice]
file delete $new
# Read-only use: without this a cell that another Magic of a parallel make holds is opened
# read-only, and `lef write` then leaves out the LEF header (the output depended on timing).
locking disable
addpath [file dirname $mag]
# read whole first (Magic loads a cut or garbled .mag with a warning at most), then loaded
# by its path: by name, a cell the kit's search path also holds comes from the kit
source [file join [file dirname [file normalize [info script]]] mag_read.tcl]
if {[catch {mag::load $mag} err]} { puts "magic_extract: FAIL $err"; exit 1 }
# Magic writes a cell's .ext into the folder of its .mag unless told otherwise; ext2spice,
# ext2sim and extresist then read and write them here too.
extract path [pwd]
select top cell
switch $env(MODE) {
  lvs {
    extract unique
    extract all
    ext2spice lvs
    ext2spice -o $new
  }
  rc {
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o cap.spice
    extract do resistance
    extract all
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice -o res.spice
    source [file join [file dirname [file normalize [info script]]] rc_merge.tcl]
    if {[catch {rc_merge::merge res.spice cap.spice $new} r]} { puts "magic_extract: FAIL $r"; exit 1 }
    puts "magic_extract: capacitors merged: $r"
  }
}
# the log's last line is the verdict (Magic exits 0 after a Tcl error)
if {![file exists $new]} { puts "magic_extract: FAIL no netlist written"; exit 1 }
set f [open $new]; set ndev [regexp -all -line {^[XM]\S*\s} [read $f]]; close $f
if {!$ndev} { puts "magic_extract: FAIL the netlist extracted from $mag holds no device"; exit 1 }
file rename -force $new $env(OUT)
puts "magic_extract: PASS $cell $env(MODE) netlist written ($ndev devices)"
quit -noprompt
