#!/bin/bash
# One property of every kind of ngspice deck of the project, by a probe: <probe.tcl> on the
# scripts as committed must pass for each kind; then each planted case of <cases> (a
# damage.sh applied, in a copy of scripts/ and tech/, to the copy of scripts/) must make
# exactly the kinds listed in its `fails` fail, and the others still pass.
# The probe's last line: "<name>: PASS <kind>: ..." or "<name>: FAIL <kind>: <phrase>..."
# for a kind that has not the property; any other ending (a crash, no current) counts as
# "error:<kind>".
# Usage: tests/deck_kinds.sh <probe.tcl> <cases-folder> "<phrase>" <kind>...
set -u
[ $# -ge 4 ] || { echo "deck_kinds: usage: tests/deck_kinds.sh <probe.tcl> <cases-folder> <phrase> <kind>..."; exit 1; }
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
probe=$1 cases=$2 phrase=$3; shift 3
kinds=("$@")
name=$(basename "$probe" .tcl)
[ -f "$probe" ] && [ -d "$cases" ] || { echo "$name: FAIL no probe $probe or no cases $cases"; exit 1; }
run=$root/build/tests/$name
rm -rf "$run"; mkdir -p "$run"
fail=0
# $1 scripts folder, $2 run folder: the kinds found without the property, one line
failing() {
  local k out failed=()
  mkdir -p "$2"
  # the kinds side by side, each into a file of its own
  for k in "${kinds[@]}"; do
    tclsh "$probe" "$1" "$2/$k" $k > "$2/$k.out" 2>&1 &
  done
  wait
  for k in "${kinds[@]}"; do
    out=$(tail -1 "$2/$k.out")
    echo "  $out" >&2
    case $out in
      "$name: PASS $k: "*) ;;
      "$name: FAIL $k: $phrase"*) failed+=("$k") ;;
      *) failed+=("error:$k") ;;
    esac
  done
  echo "${failed[*]}"
}
got=$(failing "$root/scripts" "$run/committed")
if [ -n "$got" ]; then echo "$name: the committed scripts fail in: $got"; fail=1; fi
for c in "$cases"/*/; do
  c=${c%/}; case_name=$(basename "$c")
  [ -f "$c/damage.sh" ] && [ -f "$c/fails" ] || { echo "$name: case $case_name lacks damage.sh or fails"; fail=1; continue; }
  copy=$run/$case_name/scripts
  mkdir -p "$copy"; cp -r scripts/. "$copy/"; cp -r tech "$run/$case_name/"
  if ! (cd "$copy" && bash "$root/$c/damage.sh"); then echo "$name: case $case_name could not be applied"; fail=1; continue; fi
  want=$(tr -s ' \n' ' ' < "$c/fails" | sed 's/ *$//')
  got=$(failing "$copy" "$run/$case_name")
  if [ "$got" = "$want" ]; then echo "$name: $case_name caught: fails in $got, as planted"
  else echo "$name: $case_name: fails in '$got', planted to fail in '$want'"; fail=1; fi
done
[ $fail -eq 0 ] && echo "$name: PASS every kind of deck (${kinds[*]}); each planted case caught in the kinds it names" \
  || echo "$name: FAIL (above)"
exit $fail
