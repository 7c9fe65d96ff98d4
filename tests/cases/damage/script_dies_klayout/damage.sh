# Deliberate test bug: tests/damage.sh applies it to a copy, and the named step must catch it.
# The KLayout context builder exits 0 half-way (the GDS read, no context written).
perl -0pi -e 's/^(ly\.read\(cell_gds\))$/$1\nsys.exit(0)/m or die' scripts/klayout_context.py
