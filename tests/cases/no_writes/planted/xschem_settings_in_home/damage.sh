# Deliberate test bug (tests/no_writes.sh): the schematic netlister runs xschem with the
# user's HOME instead of a HOME of its own, so xschem makes ~/.xschem there.
perl -0pi -e 's/^export HOME=.*\n//m or die; s/^mkdir -p "\$HOME\/.xschem"\n//m or die' scripts/xschem_netlist.sh
