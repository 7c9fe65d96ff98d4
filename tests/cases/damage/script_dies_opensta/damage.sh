# Deliberate test bug: tests/damage.sh applies it to a copy, and the named step must catch it.
# OpenSTA's script stops half-way: it reads the Liberty, then exits before any cell is
# looked up.
perl -0pi -e 's/^(\s*puts \$fh "read_liberty .*)$/$1\n    puts \$fh exit/m or die' scripts/sta_read.tcl
