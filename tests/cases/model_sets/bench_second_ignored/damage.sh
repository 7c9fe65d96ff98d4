# Deliberate test bug: tests/deck_kinds.sh applies it to a copy of scripts/ (and tech/),
# and the kinds of deck named in `fails` must then fail the model-set test.
# The bench takes the primary set's library whatever -models names.
perl -0pi -e 's/if \{\[catch \{kit::model_lib \$mset\} f\]\} \{ die \$f \}/if {[catch {kit::model_lib} f]} { die \$f }/ or die' bench.tcl
