# Deliberate test bug: tests/damage.sh applies it to a copy, and the named step must catch it.
# A characteriser that gets the timing sense wrong: the cell's CLK->GCLK arc written
# negative_unate in the typical Liberty.
tclsh "$TESTS/liberty_edit.tcl" lib/sky130_fcg_sc_hd__tt_025C_1v80.lib -cell "$CELL" sense
