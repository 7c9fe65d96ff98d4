# Deliberate test bug: tests/damage.sh applies it to a copy, and the named step must catch it.
# Magic's DRC script stops on a Tcl error half-way (before any report): Magic still exits 0.
perl -0pi -e 's/^set results \{\}$/set results {}\nerror "damage: the DRC script stops here"/m or die' scripts/magic_drc.tcl
