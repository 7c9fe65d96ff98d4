# Deliberate test bug: tests/damage.sh applies it to a copy, and the named step must catch it.
# The only poly contact of the output inverter's gate (node NB) removed.
box 1058i 215i 1092i 249i
erase polycont
