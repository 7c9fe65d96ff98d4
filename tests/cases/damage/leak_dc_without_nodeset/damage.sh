# Deliberate test bug: tests/damage.sh applies it to a copy, and the named step must catch it.
# The bench's leakage deck loses the latch node's .nodeset: the DC solution after the walk
# no longer starts from the walked state, and the bench must see that it left it.
perl -0pi -e 's/ "\.nodeset v\(\$x\.\$latch\)=\{nsv\$sfx\}"// or die' scripts/bench.tcl
