# Magic side of block/magic_drc.tcl (run by magic -dnull -noconsole -rcfile <kit magicrc>).
# Environment: MAGIC_GDS, MAGIC_TOP, MAGIC_OUT (result file). Writes "rule<TAB>count" lines,
# then "cells N" and "total N"; any Tcl error leaves no "total" line (read as a miss).
source [file join [file dirname [file normalize [info script]]] magic_gds_load.tcl]
set ncells [llength [cellname list allcells]]
select top cell
flatten ${top}_flat
load ${top}_flat
select top cell
drc style drc(full)
drc on
drc check
drc catchup
set why [drc listall why]
set f [open $out w]
set total 0
foreach {rule boxes} $why {
  puts $f "[llength $boxes]\t$rule"
  incr total [llength $boxes]
}
puts $f "cells $ncells"
puts $f "total $total"
close $f
quit -noprompt
