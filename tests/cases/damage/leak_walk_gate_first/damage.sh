# Deliberate test bug: tests/damage.sh applies it to a copy, and the named step must catch it.
# The bench's walk turns the enables to their final levels before CLK rises, so the latch
# takes the final level instead of holding the latched one; the bench must see GCLK leave it.
perl -0pi -e 's/\[list 0 \$va 3e-9 \$va 4e-9 \$vf 1 \$vf\]/[list 0 \$va 0.3e-9 \$va 0.4e-9 \$vf 1 \$vf]/ or die' scripts/bench.tcl
