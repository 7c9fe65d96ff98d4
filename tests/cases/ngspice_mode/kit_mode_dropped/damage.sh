# Deliberate test bug: tests/deck_kinds.sh applies it to a copy of scripts/, and the
# kinds of deck named in `fails` must then fail the mode test.
# kit.tcl gives ngspice no ngbehavior=hsa: every deck runs in ngspice's own mode.
perl -0pi -e 's/return \{-D ngbehavior=hsa -D ng_nomodcheck\}/return {-D ng_nomodcheck}/ or die' kit.tcl
