#!/bin/bash
# A run against a missing or unknown kit must stop at once with a message that says nokit,
# and a real build step must stop the same way (nothing already built is touched).
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
fail=0
expect_nokit() {  # description, then the command
  local what=$1; shift
  local out rc
  out=$("$@" 2>&1); rc=$?
  if [ $rc -ne 0 ] && grep -q nokit <<<"$out"; then echo "nokit: $what -> $(grep -m1 nokit <<<"$out")"
  else echo "nokit: $what was not refused with a nokit message (rc=$rc)"; fail=1; fi
}
expect_nokit "PDK_ROOT unset"        env -u PDK_ROOT "$root/scripts/kit_check.sh"
expect_nokit "PDK_ROOT missing"      env PDK_ROOT=/nonexistent/pdk "$root/scripts/kit_check.sh"
expect_nokit "unknown kit nokit"      env PDK=nokit "$root/scripts/kit_check.sh"
expect_nokit "a build step, no kit"  env PDK_ROOT=/nonexistent/pdk make -C "$root" --no-print-directory \
    B=build/tests/nokit build/tests/nokit/sky130_fcg_sc_hd__icgtg_1/lvs.ok
exit $fail
