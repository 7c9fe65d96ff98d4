# Writes the LEF abstract of one cell from its .mag.  Environment: MAG, OUT.
set mag [file normalize $env(MAG)]
if {![file readable $mag]} { puts stderr "magic_lef: no such layout $mag"; exit 2 }
set cell [file rootname [file tail $mag]]
addpath [file dirname $mag]
if {[catch {load $cell} err]} { puts stderr "magic_lef: cannot load $mag: $err"; exit 2 }
lef write $env(OUT)
quit -noprompt
