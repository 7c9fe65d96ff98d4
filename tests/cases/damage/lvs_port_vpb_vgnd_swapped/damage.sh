# Deliberate test bug: tests/damage.sh applies it to a copy, and the named step must catch it.
# VPB and VGND swapped in the order of the cell's symbol, from which xschem writes the
# .subckt line of the schematic netlist: it lists CLK GATE VPB VNB VGND VPWR GCLK, while
# the definition and the layout list VGND before VPB. Each pin keeps its place and name,
# so netgen, which matches pins by name, finds the netlists equal: only the order check
# can catch it.
f=$CELL_DIR/$CELL.sym
pins() { sed -n 's/^B 5 .*{name=\([A-Z]*\) .*/\1/p' $f | tr '\n' ' '; }
[ "$(pins)" = "CLK GATE VGND VNB VPB VPWR GCLK " ] || exit 1
awk -v a=VPB -v b=VGND '{ l[NR] = $0 } $0 ~ "^B 5 .*[{]name=" a " " { i = NR } $0 ~ "^B 5 .*[{]name=" b " " { j = NR }
  END { if (!i || !j) exit 1; t = l[i]; l[i] = l[j]; l[j] = t; for (k = 1; k <= NR; k++) print l[k] }' $f > $f.new && mv $f.new $f
[ "$(pins)" = "CLK GATE VPB VNB VGND VPWR GCLK " ]
