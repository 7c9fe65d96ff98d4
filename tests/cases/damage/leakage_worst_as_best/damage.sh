# Deliberate test bug: tests/damage.sh applies it to a copy, and the named step must catch it.
# One state's leakage wrong: in the cell's group of the typical Liberty, the leakage_power
# of its most leaking state written with the value of its least leaking one (the other
# states and cell_leakage_power unchanged).
tclsh "$TESTS/liberty_edit.tcl" lib/sky130_fcg_sc_hd__tt_025C_1v80.lib -cell "$CELL" leak-worst-as-best
