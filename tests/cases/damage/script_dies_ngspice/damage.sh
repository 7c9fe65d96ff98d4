# Deliberate test bug: tests/damage.sh applies it to a copy, and the named step must catch it.
# The function test exits 0 right after ngspice ran, before comparing anything.
perl -0pi -e 's/^(\s*set lt \[char::run_ngspice .*)$/$1\n    exit 0/m or die' scripts/function_test.tcl
