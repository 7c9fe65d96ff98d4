# Writes the LEF abstract of one cell from its .mag.  Environment: MAG, OUT.
set mag [file normalize $env(MAG)]
if {![file readable $mag]} { puts stderr "magic_lef: no such layout $mag"; exit 2 }
set cell [file rootname [file tail $mag]]
# Read-only use: without this a cell that another Magic of a parallel make holds is opened
# read-only, and `lef write` then leaves out the LEF header (the output depended on timing).
locking disable
addpath [file dirname $mag]
# loaded by its path: by name, a cell the kit's search path also holds comes from the kit
if {[catch {load [file rootname $mag]} err]} { puts stderr "magic_lef: cannot load $mag: $err"; exit 2 }
lef write $env(OUT)
# the log's last line is the verdict (Magic exits 0 after a Tcl error)
if {![file exists $env(OUT)] || [file size $env(OUT)] == 0} { puts "magic_lef: FAIL no LEF written"; exit 1 }
puts "magic_lef: PASS $cell written ([file size $env(OUT)] bytes)"
quit -noprompt
