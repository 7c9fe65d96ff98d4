# Deliberate test bug: tests/damage.sh applies it to a copy, and the named step must catch it.
# The CLK and GATE pin labels of the layout swapped: it now latches CLK and gates with GATE.
# Each label keeps its port number (CLK 1, GATE 2), so the extraction lists the ports in the
# definition's order and the fault is one of function, not of port order.
f=$CELL_DIR/$CELL.mag
at() { sed -n -E "s/^flabel (.*) $1\$/\\1/p" $f; }
clk=$(at CLK); gate=$(at GATE)
[ -n "$clk" ] && [ -n "$gate" ] && [ "$clk" != "$gate" ] || exit 1
sed -i -E 's/^(flabel .* )CLK$/\1@@SWAP@@/; s/^(flabel .* )GATE$/\1CLK/; s/^(flabel .* )@@SWAP@@$/\1GATE/' $f
perl -0pi -e 's/^(flabel [^\n]* CLK\nport )\d+ /${1}1 /m or die; s/^(flabel [^\n]* GATE\nport )\d+ /${1}2 /m or die' $f
[ "$(at GATE)" = "$clk" ] && [ "$(at CLK)" = "$gate" ]
grep -A1 -E '^flabel .* CLK$' $f | grep -q '^port 1 ' && grep -A1 -E '^flabel .* GATE$' $f | grep -q '^port 2 '

