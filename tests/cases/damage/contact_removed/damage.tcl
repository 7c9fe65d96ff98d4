# The only poly contact of the output inverter's gate (node NB) removed.
box 1058i 215i 1092i 249i
erase polycont
