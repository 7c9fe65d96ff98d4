# Deliberate test bug: tests/damage.sh applies it to a copy, and the named step must catch it.
# The kit's dlclkp_1 under our name (see xor_kit_renamed), flipped sideways; the flip is
# about the origin, so it is moved back east by the cell's width (1288 units, 6.44 um)
# into its boundary.
set kit_orient h
set kit_dx 1288
source $env(TESTS)/cases/damage/xor_kit_renamed/damage.tcl
