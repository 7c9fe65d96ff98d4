# Deliberate test bug: tests/damage.sh applies it to a copy, and the named step must catch it.
# MN1 (the CK inverter's nFET) one 5 nm grid step wider in the schematic: W 0.42 -> 0.425,
# 1.2% against the kit netgen setup's 1% W tolerance. MN1 has no parallel twin (no other
# device on CK/CKB/VGND) for `parallel {w add}` to merge it with.
f=$CELL_DIR/$CELL.sch
perl -0pi -e 's/(\{name=MN1\nL=0\.15\nW=)0\.42\n/${1}0.425\n/' $f
grep -A2 '{name=MN1$' $f | grep -qx 'W=0.425'
