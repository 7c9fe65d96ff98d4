# Deliberate test bug: tests/damage.sh applies it to a copy, and the named step must catch it.
# The latch feedback cut: the NF and PF diffusion between the feedback clocked inverter's
# clock devices (MN6, MP6, on the latch node LB) and its M devices (MN5, MP5) removed, so
# nothing drives LB while CLK is high.
box 495i 42i 505i 126i
erase ndiff
box 495i 413i 505i 497i
erase pdiff
