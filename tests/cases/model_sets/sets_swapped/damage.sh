# Deliberate test bug: tests/deck_kinds.sh applies it to a copy of scripts/ (and tech/),
# and the kinds of deck named in `fails` must then fail the model-set test.
# The spec's two model sets change roles: the original models become the primary set.
perl -0pi -e 's/combined \{primary /combined {second /; s/original \{second /original {primary / or die' ../tech/corners.tcl
