# Writes the GDS of one cell from its .mag (Magic derives implants, NPC and areaid.sc).
# Environment: MAG, OUT.
set mag [file normalize $env(MAG)]
if {![file readable $mag]} { puts stderr "magic_gds: no such layout $mag"; exit 2 }
set cell [file rootname [file tail $mag]]
addpath [file dirname $mag]
if {[catch {load $cell} err]} { puts stderr "magic_gds: cannot load $mag: $err"; exit 2 }
# A copied kit cell carries GDS_FILE: Magic would then write the kit's bytes, not the drawing.
if {[property GDS_FILE] ne ""} { puts stderr "magic_gds: $cell carries a GDS_FILE property"; exit 1 }
gds write $env(OUT)
quit -noprompt
