# Deliberate test bug: tests/damage.sh applies it to a copy, and the named step must catch it.
# The kit's dlclkp_1 under our name (see xor_kit_renamed) with one more li1 rectangle,
# in a gap of the kit's li1 (more than 0.17 um from any li1 shape).
source $env(TESTS)/cases/damage/xor_kit_renamed/damage.tcl
box 2.40um 0.30um 2.57um 0.60um
paint locali
