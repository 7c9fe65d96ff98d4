# Deliberate test bug: tests/damage.sh applies it to a copy, and the named step must catch it.
# The first rectangle of the GATE pin in the committed LEF moved one 5 nm grid step right:
# the smallest move the layout grid allows.  Only its two x numbers change; the line keeps
# Magic's format (three decimals, same indentation), so the diff is the move and not a
# reformatting.
f=$CELL_DIR/$CELL.lef
perl -0pi -e 's/(PIN GATE\n.*?RECT )(\S+) (\S+) (\S+) (\S+) ;/sprintf("%s%.3f %s %.3f %s ;", $1, $2 + 0.005, $3, $4 + 0.005, $5)/se' $f
# exactly one line differs from the committed LEF, and it is that rectangle moved by 0.005 in x
d=$(diff "$TESTS/../$f" $f)
[ "$(grep -c '^[<>]' <<<"$d")" -eq 2 ] || exit 1
paste <(sed -n 's/^< *RECT //p' <<<"$d") <(sed -n 's/^> *RECT //p' <<<"$d") | awk '
  { ok = (NF == 10 && $6 - $1 > 0.0049 && $6 - $1 < 0.0051 && $8 - $3 > 0.0049 && $8 - $3 < 0.0051 && $7 == $2 && $9 == $4) }
  END { exit !(NR == 1 && ok) }'
