# Deliberate test bug: tests/damage.sh applies it to a copy, and the named step must catch it.
# A characteriser that gets the timing sense wrong: CLK->GCLK written negative_unate.
tclsh "$TESTS/liberty_edit.tcl" lib/sky130_fcg_sc_hd__tt_025C_1v80.lib sense
