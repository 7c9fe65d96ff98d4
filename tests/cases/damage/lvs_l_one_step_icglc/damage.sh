# Deliberate test bug: tests/damage.sh applies it to a copy, and the named step must catch it.
# MP9 (the output pFET, one of the long-channel pull-ups) one 5 nm grid step longer in the
# schematic: L 0.175 -> 0.18, 2.9% against the kit netgen setup's 1% L tolerance. MP9 has
# no parallel or series twin (no other device on VPWR/NB/GCLK) that netgen could combine.
f=$CELL_DIR/$CELL.sch
perl -0pi -e 's/(\{name=MP9\nL=)0\.175\n/${1}0.18\n/' $f
grep -A1 '{name=MP9$' $f | grep -qx 'L=0.18'
