# Deliberate test bug: tests/deck_kinds.sh applies it to a copy of scripts/ (and tech/),
# and the kinds of deck named in `fails` must then fail the model-set test.
# device_leak.tcl takes the primary set's library whatever set it is given.
perl -0pi -e 's/if \{\[catch \{kit::model_lib \$mset\} lib\]\} \{ die \$lib \}/if {[catch {kit::model_lib} lib]} { die \$lib }/ or die' device_leak.tcl
