# Deliberate test bug: tests/damage.sh applies it to a copy, and the named step must catch it.
# A characteriser that writes the falling edge as the rising one: cell_rise <-> cell_fall
# and rise_transition <-> fall_transition in the cell's group of the typical Liberty.
f=lib/sky130_fcg_sc_hd__tt_025C_1v80.lib
tclsh "$TESTS/liberty_edit.tcl" $f -cell "$CELL" swap cell_rise cell_fall &&
tclsh "$TESTS/liberty_edit.tcl" $f -cell "$CELL" swap rise_transition fall_transition
