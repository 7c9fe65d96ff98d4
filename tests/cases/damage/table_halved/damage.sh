# Deliberate test bug: tests/damage.sh applies it to a copy, and the named step must catch it.
# A characteriser that halves a delay table: every cell_rise value of the typical Liberty
# halved (checked against the bench, which the 1% regression check cannot do).
tclsh "$TESTS/liberty_edit.tcl" lib/sky130_fcg_sc_hd__tt_025C_1v80.lib scale cell_rise 0.5
