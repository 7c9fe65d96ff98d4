# Deliberate test bug: tests/damage.sh applies it to a copy, and the named step must catch it.
# The kit's dlclkp_1 under our name (see xor_kit_renamed), all its shapes moved 5 nm
# (one internal unit) east of its boundary: no shape lies where the kit's does.
set kit_dx 1
source $env(TESTS)/cases/damage/xor_kit_renamed/damage.tcl
