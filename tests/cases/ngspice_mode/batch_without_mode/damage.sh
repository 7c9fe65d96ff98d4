# Deliberate test bug: tests/ngspice_mode.sh applies it to a copy of scripts/, and the
# kinds of deck named in `fails` must then fail the mode test.
# The characteriser's batch runs (and the decks that share its launcher) lose the kit's flags.
perl -0pi -e 's/exec ngspice -n \{\*\}\[kit::ngspice_flags\] -b/exec ngspice -n -b/ or die' characterize.tcl
