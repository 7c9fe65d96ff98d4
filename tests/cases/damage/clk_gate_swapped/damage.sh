# Deliberate test bug: tests/damage.sh applies it to a copy, and the named step must catch it.
# The CLK and GATE pin labels of the layout swapped: it now latches CLK and gates with GATE.
f=$CELL_DIR/$CELL.mag
at() { sed -n -E "s/^flabel (.*) $1\$/\\1/p" $f; }
clk=$(at CLK); gate=$(at GATE)
[ -n "$clk" ] && [ -n "$gate" ] && [ "$clk" != "$gate" ] || exit 1
sed -i -E 's/^(flabel .* )CLK$/\1@@SWAP@@/; s/^(flabel .* )GATE$/\1CLK/; s/^(flabel .* )@@SWAP@@$/\1GATE/' $f
[ "$(at GATE)" = "$clk" ] && [ "$(at CLK)" = "$gate" ]
