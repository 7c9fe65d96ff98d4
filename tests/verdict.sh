#!/bin/bash
# The verdict reader (scripts/verdict.sh) and the make step around it (scripts/step.mk):
# each case of cases/verdict/cases.txt is a report that verdict.sh must judge with the
# status and the line the case gives (the verdict word right after the step's colon, FAIL
# or PASS quoted later in the line decides nothing; no verdict, an empty, a missing report
# fail). Then $(call step,...) on four commands: a report whose verdict is FAIL quoting a
# PASS, a PASS report from a command that exits 1, a stale PASS report of an earlier run
# that the command does not rewrite, each must fail; a PASS report from a command that
# exits 0 must pass.
# Usage: tests/verdict.sh
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
run=$root/build/tests/verdict
rm -rf "$run"; mkdir -p "$run"
cases=tests/cases/verdict/cases.txt
[ -r $cases ] || { echo "verdict_test: FAIL no $cases"; exit 1; }
n=0; bad=0
while IFS=$'\t' read -r name want line text; do
  [[ -z $name || $name == \#* ]] && continue
  [ -n "$want" ] && [ -n "$line" ] || { echo "verdict_test: $name: not a case line"; bad=$((bad + 1)); continue; }
  n=$((n + 1))
  r=$run/$name.rpt
  case $text in
    -) ;;
    =) : > "$r" ;;
    /) mkdir "$r" ;;
    *) printf '%b\n' "$text" > "$r" ;;
  esac
  got=$(scripts/verdict.sh "$r"); rc=$?
  line=${line//\{r\}/$r}
  if [ "$rc" = "$want" ] && [ "$got" = "$line" ]; then echo "verdict_test: $name: exit $rc as wanted"
  else echo "verdict_test: $name: exit $rc, printed '$got'; wanted exit $want, '$line'"; bad=$((bad + 1)); fi
done < $cases
[ $n -gt 0 ] || { echo "verdict_test: FAIL no case in $cases"; exit 1; }
# the make step: name, wanted make status (0 or 1), the command (writing report $r)
cat > "$run/step.mk" <<EOF
SHELL := /bin/bash
VERDICT := $root/scripts/verdict.sh
include $root/scripts/step.mk
%.ok:
	@\$(call step,\$*.rpt,\$(CMD),q)
EOF
echo "stale: PASS from an earlier run" > "$run/stale.rpt"
while IFS=$'\t' read -r name want cmd; do
  n=$((n + 1))
  make --no-print-directory -C "$run" -f step.mk "$name.ok" CMD="$cmd" > "$run/$name.make.log" 2>&1; rc=$?
  [ $rc -eq 0 ] || rc=1
  if [ $rc = "$want" ]; then echo "verdict_test: step $name: make exit $rc as wanted"
  else echo "verdict_test: step $name: make exit $rc, wanted $want:"; tail -3 "$run/$name.make.log"; bad=$((bad + 1)); fi
done <<'STEPS'
fail_quotes_pass	1	echo "x: FAIL 2 misses (y: PASS 3 figures)" > fail_quotes_pass.rpt
pass_exit_1	1	echo "x: PASS 3 figures" > pass_exit_1.rpt; exit 1
stale	1	true
pass	0	echo "x: PASS 3 figures" > pass.rpt
STEPS
[ $bad -eq 0 ] && echo "verdict_test: PASS $n cases judged as wanted" || echo "verdict_test: FAIL $bad of $n cases judged otherwise"
[ $bad -eq 0 ]
