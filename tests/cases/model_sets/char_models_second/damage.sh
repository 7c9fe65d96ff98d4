# Deliberate test bug: tests/deck_kinds.sh applies it to a copy of scripts/ (and tech/),
# and the kinds of deck named in `fails` must then fail the model-set test.
# The characteriser's model line names the second set's library.
perl -0pi -e 's/if \{\[catch \{kit::model_lib\} f\]\} \{ die \$f \}\n    return ".lib \$f \$section"/if {[catch {kit::model_lib [kit::model_set second]} f]} { die \$f }\n    return ".lib \$f \$section"/ or die' characterize.tcl
