#!/bin/bash
# Limit cases of a check: each line of <case>/cases.txt replaces one text, which must occur
# exactly once among the files <case>/check names for editing (paths from the case folder;
# "\n" in a text is a line break),
# in copies of them, runs the check on the copies and wants its verdict: "pass" must end in
# PASS; "fail" must end in FAIL with one FAIL report line (or, for a check that stops at its
# first miss, the verdict line) that holds the entry named.
# <case>/check: "edit <file>..." and "check <command>" ({run}: the folder of the copies,
# {dir}: the case folder).
# Usage: tests/limits.sh <case-folder>...   (e.g. tests/cases/bench_limits)
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
fail=0
for dir in "$@"; do
  name=$(basename "$dir")
  edits=$(awk -F'\t' '$1=="edit"{print $2}' "$dir/check")
  check=$(awk -F'\t' '$1=="check"{print $2}' "$dir/check")
  [ -n "$edits" ] && [ -n "$check" ] || { echo "limits: $name: bad check file"; fail=1; continue; }
  run=$root/build/tests/limits/$name
  rm -rf "$run"; mkdir -p "$run"
  n=0; bad=0
  while IFS=$'\t' read -r entry old new want what; do
    [[ -z $entry || $entry == \#* ]] && continue
    n=$((n + 1))
    copy=$run/$n
    mkdir -p "$copy"
    for f in $edits; do cp "$dir/$f" "$copy/"; done
    if [ "$old" != - ]; then
      old=${old//\\n/$'\n'}; new=${new//\\n/$'\n'}
      count=$(OLD=$old perl -0ne '$c += () = /\Q$ENV{OLD}\E/g; END { print $c + 0 }' "$copy"/*)
      [ "$count" -eq 1 ] || { echo "limits: $name case $n: '$old' occurs $count times"; bad=$((bad + 1)); continue; }
      OLD=$old NEW=$new perl -0pi -e 's/\Q$ENV{OLD}\E/$ENV{NEW}/' "$copy"/*
    fi
    cmd=${check//\{run\}/$copy}
    cmd=${cmd//\{dir\}/$dir}
    out=$(eval "$cmd" 2>&1)
    last=$(tail -1 <<<"$out")
    if [ "$want" = pass ]; then
      [[ $last =~ ^[^:[:space:]][^:]*:\ PASS( |$) ]] || { echo "limits: $name case $n ($entry, $what) should pass: $last"; bad=$((bad + 1)); }
    else
      fails=$(grep -E '^(FAIL|line [0-9]+:)' <<<"$out")
      # a check that stops at its first miss says it in its verdict line alone
      [ -n "$fails" ] || fails=$last
      if ! [[ $last =~ ^[^:[:space:]][^:]*:\ FAIL( |$) ]]; then
        echo "limits: $name case $n ($entry, $what) should fail: $last"; bad=$((bad + 1))
      elif [ "$(grep -c . <<<"$fails")" -ne 1 ] || ! grep -qF -- "$entry" <<<"$fails"; then
        echo "limits: $name case $n ($entry, $what) failed on something else:"; echo "$fails" | head -3; bad=$((bad + 1))
      fi
    fi
  done < "$dir/cases.txt"
  echo "limits: $name: $n cases, $bad wrong"
  [ $bad -eq 0 ] || fail=1
done
exit $fail
