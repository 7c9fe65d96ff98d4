#!/bin/bash
# The state of one or more folders, for telling whether a run wrote into them: one line per
# file, folder and link, "<type> <size> <mtime> <path>" (mtime to the nanosecond; a folder's
# mtime moves when an entry is added to it or taken from it, even a scratch file removed
# again). Lines are sorted by path.
# Usage: tests/tree_state.sh [-x PATH]... ROOT...   (-x: leave PATH and all under it out)
#        tests/tree_state.sh -c BEFORE AFTER       (the entries added, removed or changed;
#                                                   exits 1 when there is one)
set -u
if [ "${1:-}" = -c ]; then
  [ $# -eq 3 ] && [ -r "$2" ] && [ -r "$3" ] || { echo "tree_state: usage: -c BEFORE AFTER (both readable)"; exit 2; }
  # Both listings must be whole: a line that is not "<type> <size> <mtime> <path>" is no state.
  for f in "$2" "$3"; do
    bad=$(grep -vcE '^[a-z] [0-9]+ [0-9]+\.[0-9]+ /' "$f")
    [ "$bad" -eq 0 ] || { echo "tree_state: $f has $bad lines that are no entry"; exit 2; }
    [ -s "$f" ] || { echo "tree_state: $f is empty"; exit 2; }
  done
  awk 'FNR == NR { p = $0; sub(/^[^ ]+ [^ ]+ [^ ]+ /, "", p); b[p] = $1 " " $2 " " $3; next }
       { p = $0; sub(/^[^ ]+ [^ ]+ [^ ]+ /, "", p); a = $1 " " $2 " " $3
         if (!(p in b)) { print "added " p; n++ }
         else { if (b[p] != a) { print "changed " p " (" b[p] " -> " a ")"; n++ }; delete b[p] } }
       END { for (p in b) { print "removed " p; n++ }; exit n > 0 }' "$2" "$3"
  exit $?
fi
prune=()
while [ "${1:-}" = -x ]; do
  [ $# -ge 2 ] || { echo "tree_state: -x needs a path"; exit 2; }
  prune+=(-path "$(realpath -m "$2")" -prune -o); shift 2
done
[ $# -gt 0 ] || { echo "tree_state: no folder given"; exit 2; }
for r in "$@"; do
  [ -d "$r" ] || { echo "tree_state: no folder $r"; exit 2; }
  find "$(realpath "$r")" "${prune[@]}" -printf '%y %s %T@ %p\n' || exit 2
done | LC_ALL=C sort -k4
