#!/bin/sh
# A step's verdict is the last line of its own report: "<step>: PASS <figure>" or
# "<step>: FAIL <why>", the verdict word right after the first colon (the step name is the
# text before it, starting with no blank), so a verdict quoted later in the line, as in
# "block damage: FAIL x (block sta: PASS ...)", is not the line's.  FAIL is tested first.
# Prints that line and exits 0 only on PASS; a missing or empty report, or one whose last
# line is no verdict (a script that died half-way), fails.
# (Magic and netgen -batch exit 0 after a Tcl error: their exit status decides nothing.)
# Usage: scripts/verdict.sh REPORT
[ $# -eq 1 ] && [ -n "$1" ] || { echo "verdict: FAIL usage: scripts/verdict.sh REPORT"; exit 1; }
r=$1
[ -e "$r" ] || { echo "verdict: FAIL no report $r"; exit 1; }
[ -f "$r" ] && [ -r "$r" ] || { echo "verdict: FAIL no readable report $r"; exit 1; }
[ -s "$r" ] || { echo "verdict: FAIL no report $r (it is empty)"; exit 1; }
last=$(tail -n 1 "$r")
step=${last%%:*}
rest=${last#*:}
if [ "$step" != "$last" ] && [ -n "$step" ]; then
  case $step in
    [[:space:]]*) ;;
    *)
      case $rest in
        " FAIL"|" FAIL "*) echo "$last"; exit 1 ;;
      esac
      case $rest in
        " PASS"|" PASS "*) echo "$last"; exit 0 ;;
      esac ;;
  esac
fi
echo "verdict: FAIL $r ends without a verdict (last line: $last)"
exit 1
