# Deliberate test bug: tests/damage.sh applies it to a copy, and the named step must catch it.
# The bench's walk turns the enables to their final levels before CLK rises, so the latch
# takes the final level instead of holding the latched one; the bench must see GCLK leave it.
perl -0pi -e 's/pwl\(0 \$v0 3n \$v0 4n/pwl(0 \$v0 0.3n \$v0 0.4n/ or die' scripts/bench.tcl
