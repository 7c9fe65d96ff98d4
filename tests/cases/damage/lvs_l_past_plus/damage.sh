# Deliberate test bug: tests/damage.sh applies it to a copy, and the named step must catch it.
# MP7 (the output pFET) L 0.155 -> 0.15659 um in the schematic: 1.0206% apart as the kit's netgen
# measures it (2|a - b| / (a + b), PropertyCheckMismatch of netgen's base/netcmp.c; +1.026% of
# the layout's), just past the 1% L tolerance of the kit setup (sky130A_setup.tcl, the MOS
# transistors' `tolerance {w 0.01} {l 0.01}`) on the upper side. The layout's 5 nm grid cannot
# draw it (one step is 0.5% of W, 3.2% of L), so the schematic carries it. MP7 has no
# parallel or series twin (no other device on VPWR/NB/GCLK) that netgen could combine.
f=$CELL_DIR/$CELL.sch
perl -0pi -e 's/(\{name=MP7\nL=)0\.155\n/${1}0.15659\n/' $f
grep -A1 '{name=MP7$' $f | grep -qx 'L=0.15659'
