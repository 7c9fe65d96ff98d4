# Deliberate test bug: tests/damage.sh applies it to a copy, and the harness must refuse the case.
# The cell's committed LEF loses its SITE line: the LEF step fails, but its pattern (in
# `steps`) names another reason, so the harness must say the step failed otherwise.
perl -ni -e 'print unless /^\s*SITE unithd ;$/' $CELL_DIR/$CELL.lef
! grep -q 'SITE unithd' $CELL_DIR/$CELL.lef
