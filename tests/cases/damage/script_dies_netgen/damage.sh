# Deliberate test bug: tests/damage.sh applies it to a copy, and the named step must catch it.
# The LVS script stops on a Tcl error right after netgen wrote its report (before the
# verdict): netgen -batch still exits 0, and the report holds netgen's own "match".
perl -0pi -e 's/^(lvs "\$env\(LAYOUT\).*)$/$1\nerror "damage: the LVS script stops here"/m or die' scripts/netgen_lvs.tcl
