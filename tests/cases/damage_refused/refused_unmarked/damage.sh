# A deliberate test bug whose first line lacks the harness's marker ("# Deliberate test bug"
# at its start), so the harness must refuse the case before applying it.
perl -pi -e 's/^(\s*timing_sense : )positive_unate;/${1}negative_unate;/' lib/sky130_fcg_sc_hd__tt_025C_1v80.lib
