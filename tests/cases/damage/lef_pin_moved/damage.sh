# The GATE pin rectangle of the committed LEF moved one 5 nm grid step right
# (RECT 1.195 0.255 1.365 2.465 -> 1.200 0.255 1.370 2.465): the smallest move the layout
# grid allows.  Only the two x numbers change; the line keeps Magic's format (three
# decimals, same indentation), so the diff is the move and not a reformatting.
f=cells/icgtg/sky130_fcg_sc_hd__icgtg_1.lef
perl -0pi -e 's/(PIN GATE\n.*?RECT )(\S+) (\S+) (\S+) (\S+) ;/sprintf("%s%.3f %s %.3f %s ;", $1, $2 + 0.005, $3, $4 + 0.005, $5)/se' $f
# exactly one line differs from the committed LEF, and it is the moved rectangle
[ "$(diff "$TESTS/../$f" $f | grep -c '^[<>]')" -eq 2 ] && grep -q '^        RECT 1.200 0.255 1.370 2.465 ;$' $f
