# Deliberate test bug: tests/damage.sh applies it to a copy, and the harness must refuse the case.
# The timing sense flipped in icgc2_1's group of the typical Liberty while the case names icgtg_1.
tclsh "$TESTS/liberty_edit.tcl" lib/sky130_fcg_sc_hd__tt_025C_1v80.lib -cell sky130_fcg_sc_hd__icgc2_1 sense
