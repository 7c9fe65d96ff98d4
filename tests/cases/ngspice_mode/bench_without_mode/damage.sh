# Deliberate test bug: tests/deck_kinds.sh applies it to a copy of scripts/, and the
# kinds of deck named in `fails` must then fail the mode test.
# The bench starts its ngspice session without the kit's flags.
perl -0pi -e 's/ngspice -p -n \[kit::ngspice_flags\]/ngspice -p -n/ or die' bench.tcl
