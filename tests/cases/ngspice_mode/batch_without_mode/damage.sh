# Deliberate test bug: tests/deck_kinds.sh applies it to a copy of scripts/, and the
# kinds of deck named in `fails` must then fail the mode test.
# The batch launcher of characterize.tcl (the function test, the arc check and the bin-edge
# leakage run their decks with it) loses the kit's flags.
perl -0pi -e 's/exec ngspice -n \{\*\}\[kit::ngspice_flags\] -b/exec ngspice -n -b/ or die' characterize.tcl
