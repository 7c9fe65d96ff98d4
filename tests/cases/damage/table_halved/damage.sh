# Deliberate test bug: tests/damage.sh applies it to a copy, and the named step must catch it.
# A characteriser that halves a delay table: every cell_rise value of the cell in the typical
# Liberty halved. The bench must catch it: the 1% regression check compares two outputs of
# the same characteriser, which a characteriser bug leaves alike.
tclsh "$TESTS/liberty_edit.tcl" lib/sky130_fcg_sc_hd__tt_025C_1v80.lib -cell "$CELL" scale cell_rise 0.5
