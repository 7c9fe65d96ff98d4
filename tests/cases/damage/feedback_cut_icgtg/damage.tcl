# Deliberate test bug: tests/damage.sh applies it to a copy, and the named step must catch it.
# The latch feedback node FB cut: diffusion removed between the FB contact and the
# feedback inverter, in both rows, so nothing drives the latch node while CLK is high.
box 546i 40i 554i 130i
erase ndiff
box 546i 420i 554i 500i
erase pdiff
