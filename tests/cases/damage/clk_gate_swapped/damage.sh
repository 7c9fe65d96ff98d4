# The CLK and GATE pin labels of the layout swapped: it now latches CLK and gates with GATE.
f=cells/icgtg/sky130_fcg_sc_hd__icgtg_1.mag
sed -i -E 's/^(flabel .* )CLK$/\1@@SWAP@@/; s/^(flabel .* )GATE$/\1CLK/; s/^(flabel .* )@@SWAP@@$/\1GATE/' $f
grep -Eq '^flabel locali 103 366 137 380 .* GATE$' $f
