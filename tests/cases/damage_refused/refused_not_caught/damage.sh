# Deliberate test bug: tests/damage.sh applies it to a copy, and the harness must refuse the case.
# A line added to the cell's datasheet, which the LEF step named in `steps` does not read:
# the step passes, and the harness must say the damage was not caught.
echo "A line no step of this case reads." >> $CELL_DIR/$CELL.md
