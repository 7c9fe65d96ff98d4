# Deliberate test bug: tests/damage.sh applies it to a copy, and the named step must catch it.
# A characteriser that doubles the setup tables (rise and fall) of the cell's GATE at the
# slow corner.
f=lib/sky130_fcg_sc_hd__ss_100C_1v60.lib
tclsh "$TESTS/liberty_edit.tcl" $f -cell "$CELL" scale rise_constraint 2 setup_rising &&
tclsh "$TESTS/liberty_edit.tcl" $f -cell "$CELL" scale fall_constraint 2 setup_rising
