#!/bin/bash
# Every kind of ngspice deck of the project runs in the kit's mode (ngbehavior=hsa):
# tests/ngspice_mode.tcl on the scripts as committed must pass for each kind (the batch
# launcher of characterize.tcl, the characteriser's pipe session, the bench's); then each planted case of
# tests/cases/ngspice_mode/ (a damage.sh applied to a copy of scripts/) must make exactly
# the kinds listed in its `fails` fail, and the others still pass.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
kinds=(batch char bench)
run=$root/build/tests/ngspice_mode
rm -rf "$run"; mkdir -p "$run"
fail=0
# $1 scripts folder, $2 run folder: the kinds found out of the kit's mode, one line; a kind
# that neither passes nor fails on the mode (a crash, no current) is "error:<kind>"
failing() {
  local k out failed=()
  mkdir -p "$2"
  # the kinds side by side, each into a file of its own
  for k in "${kinds[@]}"; do
    tclsh tests/ngspice_mode.tcl "$1" "$2/$k" $k > "$2/$k.out" 2>&1 &
  done
  wait
  for k in "${kinds[@]}"; do
    out=$(tail -1 "$2/$k.out")
    echo "  $out" >&2
    case $out in
      "ngspice_mode: PASS $k: "*) ;;
      "ngspice_mode: FAIL $k: not in the kit's mode: "*) failed+=("$k") ;;
      *) failed+=("error:$k") ;;
    esac
  done
  echo "${failed[*]}"
}
got=$(failing "$root/scripts" "$run/committed")
if [ -n "$got" ]; then echo "ngspice_mode: the committed scripts fail in: $got"; fail=1; fi
for c in tests/cases/ngspice_mode/*/; do
  c=${c%/}; name=$(basename "$c")
  [ -f "$c/damage.sh" ] && [ -f "$c/fails" ] || { echo "ngspice_mode: case $name lacks damage.sh or fails"; fail=1; continue; }
  copy=$run/$name/scripts
  mkdir -p "$copy"; cp -r scripts/. "$copy/"; cp -r tech "$run/$name/"
  if ! (cd "$copy" && bash "$root/$c/damage.sh"); then echo "ngspice_mode: case $name could not be applied"; fail=1; continue; fi
  want=$(tr -s ' \n' ' ' < "$c/fails" | sed 's/ *$//')
  got=$(failing "$copy" "$run/$name")
  if [ "$got" = "$want" ]; then echo "ngspice_mode: $name caught: fails in $got, as planted"
  else echo "ngspice_mode: $name: fails in '$got', planted to fail in '$want'"; fail=1; fi
done
[ $fail -eq 0 ] && echo "ngspice_mode: PASS every kind of deck in the kit's mode; each planted deck without it caught" \
  || echo "ngspice_mode: FAIL (above)"
exit $fail
