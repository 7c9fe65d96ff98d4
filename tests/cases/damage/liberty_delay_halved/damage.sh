# Deliberate test bug: tests/damage.sh applies it to a copy, and the named step must catch it.
# The first cell_rise table of the committed typical Liberty has its first value halved.
f=lib/sky130_fcg_sc_hd__tt_025C_1v80.lib
tclsh /dev/stdin "$f" <<'TCL'
set f [lindex $argv 0]
set h [open $f]; set t [read $h]; close $h
if {![regexp -indices {cell_rise[^\{]*\{[^\}]*?values\s*\(\s*"\s*([0-9.eE+-]+)} $t - idx]} { puts stderr "no cell_rise values"; exit 1 }
set v [string range $t {*}$idx]
set t [string replace $t {*}$idx [format %.6g [expr {$v / 2.0}]]]
set h [open $f w]; puts -nonewline $h $t; close $h
TCL
