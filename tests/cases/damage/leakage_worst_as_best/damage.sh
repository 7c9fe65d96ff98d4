# Deliberate test bug: tests/damage.sh applies it to a copy, and the named step must catch it.
# A min reported for a max: the leakage of the cell's worst state written as its best
# state's.
tclsh "$TESTS/liberty_edit.tcl" lib/sky130_fcg_sc_hd__tt_025C_1v80.lib leak-worst-as-best "$CELL"
