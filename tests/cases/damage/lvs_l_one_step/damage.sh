# Deliberate test bug: tests/damage.sh applies it to a copy, and the named step must catch it.
# MP7 (the output pFET) one 5 nm grid step longer in the schematic: L 0.155 -> 0.16, 3.2%
# against the kit netgen setup's 1% L tolerance.  MP7 has no parallel or series twin
# (no other device on VPWR/NB/GCLK) that netgen could combine it with.
f=$CELL_DIR/$CELL.sch
perl -0pi -e 's/(\{name=MP7\nL=)0\.155\n/${1}0.16\n/' $f
grep -A1 '{name=MP7$' $f | grep -qx 'L=0.16'
