# Deliberate test bug: tests/damage.sh applies it to a copy, and the harness must refuse the case.
# The timing sense flipped in every cell of the typical Liberty while the case names one cell.
tclsh "$TESTS/liberty_edit.tcl" lib/sky130_fcg_sc_hd__tt_025C_1v80.lib sense
