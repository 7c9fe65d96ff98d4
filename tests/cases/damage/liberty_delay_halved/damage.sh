# Deliberate test bug: tests/damage.sh applies it to a copy, and the named step must catch it.
# The cell's first cell_rise table (CLK->GCLK) in the committed typical Liberty has its first
# value halved; no other figure and no other cell changes.
tclsh "$TESTS/liberty_edit.tcl" lib/sky130_fcg_sc_hd__tt_025C_1v80.lib -cell "$CELL" scale-first cell_rise 0.5
