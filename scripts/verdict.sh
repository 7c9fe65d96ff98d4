#!/bin/sh
# A step's verdict is the last line of its own report: "<step>: PASS <figure>" or
# "<step>: FAIL <why>".  Prints that line and exits 0 only on PASS; a missing or empty
# report, or one whose last line is no verdict (a script that died half-way), fails.
# (Magic and netgen -batch exit 0 after a Tcl error: their exit status decides nothing.)
# Usage: scripts/verdict.sh REPORT
r=$1
[ -s "$r" ] || { echo "verdict: FAIL no report $r"; exit 1; }
last=$(tail -n 1 "$r")
case $last in
  *": PASS"|*": PASS "*) echo "$last"; exit 0 ;;
  *": FAIL"|*": FAIL "*) echo "$last"; exit 1 ;;
  *) echo "verdict: FAIL $r ends without a verdict (last line: $last)"; exit 1 ;;
esac
