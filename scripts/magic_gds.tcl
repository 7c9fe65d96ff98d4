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
gds write $env(OUT)
# the log's last line is the verdict (Magic exits 0 after a Tcl error)
if {![file exists $env(OUT)] || [file size $env(OUT)] == 0} { puts "magic_gds: FAIL no GDS written"; exit 1 }
puts "magic_gds: PASS $cell written ([file size $env(OUT)] bytes)"
quit -noprompt
