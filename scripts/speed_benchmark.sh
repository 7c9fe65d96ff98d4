#!/bin/bash
# speed_benchmark.sh - what one cell at one corner costs to characterise and to bench, with
# the scripts of an older commit and with this tree's, in one run on this machine.
#
# Usage: scripts/speed_benchmark.sh <cell> <corner> [<old-commit>]
#   (make bench-speed [SPEED_CELL=...] [SPEED_CORNER=...] [SPEED_OLD=...])
#
# Builds what both need through make (the R+C extraction, the cell's LEF, the bin-edge
# variants the bench measures as CI does), takes characterize.tcl, bench.tcl, kit.tcl and
# tech/corners.tcl of <old-commit> (default: the last commit before the root searches)
# from git into build/speed/, then runs, one after the other, each on its own: the old
# characteriser, the new one, the old bench, the new one. For each it prints the core
# seconds (user + system of every process, from bash's `time`) and the transients run
# (from its ngspice log: every transient that finished or was stopped), and the ratio
# old/new. The new figures are then checked against the old: the characteriser's fragment
# by liberty_check.tcl (1% or 0.5 ps), the bench's figures the same way. A benchmark, not
# a test: its times vary with the machine; CI does not run it.
set -u
cd "$(dirname "$0")/.."
die() { echo "speed_benchmark: FAIL $*"; exit 1; }
[ $# -ge 2 ] || die "usage: scripts/speed_benchmark.sh <cell> <corner> [<old-commit>]"
cell=$1 corner=$2 old=${3:-92a7c33}
git rev-parse -q --verify "$old^{commit}" > /dev/null || die "no commit $old in this clone"
kitlef=$PDK_ROOT/${PDK:-sky130A}/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
if [[ $cell == sky130_fd_sc_hd__* ]]; then
  base=${cell#sky130_fd_sc_hd__}; base=${base%_*}
  def=kitcells/$base/definition.tcl lef=$kitlef
else
  base=${cell#sky130_fcg_sc_hd__}; base=${base%_*}
  def=cells/$base/definition.tcl lef=build/$cell/cell.lef
fi
[ -f "$def" ] || die "no cell $cell (no $def)"
need=(build/$cell/rc.spice build/$cell/edges.$corner/edges.txt)
[[ $cell == sky130_fd_sc_hd__* ]] || need+=("$lef")
make --no-print-directory "${need[@]}" > /dev/null || die "make could not build ${need[*]}"
run=build/speed/$cell.$corner
rm -rf "$run"; mkdir -p "$run/old/scripts" "$run/old/tech" "$run/new"
for f in scripts/characterize.tcl scripts/bench.tcl scripts/kit.tcl tech/corners.tcl; do
  git show "$old:$f" > "$run/old/$f" || die "no $f in $old"
done
rc=build/$cell/rc.spice
variants=build/$cell/edges.$corner/variants.spice

# core seconds of one command (its output to a log), and its transients (the ngspice logs)
TIMEFORMAT='%3U %3S'
measure() {
  local log=$1; shift
  local t
  t=$( { time "$@" > "$log" 2>&1; } 2>&1 ) || { tail -1 "$log"; return 1; }
  awk '{printf "%.1f", $1 + $2}' <<< "$t"
}
transients() {
  cat "$@" | awk '/No. of Data Rows : / && $NF > 1 {n++} /tran simulation interrupted/ {n++} END {print n + 0}'
}

declare -A secs trans
for who in old new; do
  s=$([ $who = old ] && echo "$run/old/scripts" || echo scripts)
  out=$run/$who
  secs[char_$who]=$(measure "$out/char.out" tclsh "$s/characterize.tcl" "$cell" "$corner" "$rc" "$out/char.lib" -lef "$lef" -def "$def") \
    || die "the $who characteriser failed (see $out/char.out)"
  trans[char_$who]=$(transients "$out"/char.run/char.log)
done
for who in old new; do
  s=$([ $who = old ] && echo "$run/old/scripts" || echo scripts)
  out=$run/$who
  secs[bench_$who]=$(measure "$out/bench.out" tclsh "$s/bench.tcl" "$cell" "$corner" "$rc" "$out/bench.txt" -def "$def" -variants "$variants") \
    || die "the $who bench failed (see $out/bench.out)"
  trans[bench_$who]=$(transients "$out"/bench.run/*.log)
done

echo "speed: $cell at $corner; old: the scripts of $(git rev-parse --short "$old"), new: this tree ($(git rev-parse --short HEAD)$(git diff --quiet HEAD -- scripts || echo ', with changes'))"
printf '%-17s %12s %10s %12s %10s %9s %9s\n' step "old core-s" "old trans" "new core-s" "new trans" "ratio" "trans"
for k in char bench; do
  name=$([ $k = char ] && echo characterize.tcl || echo bench.tcl)
  printf '%-17s %12s %10s %12s %10s %8.2fx %8.2fx\n' "$name" "${secs[${k}_old]}" "${trans[${k}_old]}" "${secs[${k}_new]}" "${trans[${k}_new]}" \
    "$(awk -v a="${secs[${k}_old]}" -v b="${secs[${k}_new]}" 'BEGIN {print a / b}')" \
    "$(awk -v a="${trans[${k}_old]}" -v b="${trans[${k}_new]}" 'BEGIN {print a / b}')"
done
# the new figures against the old
# (each fragment made a library first: liberty_check.tcl compares whole Liberty files)
for v in old new; do
  tclsh scripts/liberty.tcl "$corner" "$run/$v/char.full.lib" "$run/$v/char.lib" > "$run/$v/liberty.log" 2>&1 \
    || die "the $v fragment makes no Liberty: $(tail -1 "$run/$v/liberty.log")"
done
tclsh scripts/liberty_check.tcl "$run/old/char.full.lib" "$run/new/char.full.lib" | tail -1
awk '
  function num(x) { return x ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ }
  FNR == 1 { f++ }
  /^#/ { next }
  # the constraint resolution is a setting of the search, not a figure (older benches lack it)
  $1 == "resolution" { next }
  { key = ""; for (i = 1; i <= NF; i++) if (!num($i) || $1 == "delay" && i <= 3 || $1 == "cons" && i <= 6) key = key " " $i
    n = 0; for (i = 1; i <= NF; i++) if (num($i) && !($1 == "delay" && i <= 3) && !($1 == "cons" && i <= 6)) v[f, key, ++n] = $i
    cnt[f, key] = n; keys[key] = 1 }
  END {
    bad = 0; total = 0
    for (k in keys) {
      if (cnt[1, k] != cnt[2, k]) { printf "bench figures: %s only in one\n", k; bad++; continue }
      for (i = 1; i <= cnt[1, k]; i++) {
        a = v[1, k, i]; b = v[2, k, i]; d = a - b; if (d < 0) d = -d; m = (a < 0 ? -a : a)
        time = (k ~ /^ (cons|delay)/)
        total++
        if (d > 0.01 * m && !(time && d <= 0.5e-12)) { printf "bench figures: %s: %g (old) against %g (new)\n", k, a, b; bad++ }
      }
    }
    printf "bench figures: %d of %d differ by more than 1%% (or 0.5 ps)\n", bad, total
  }' "$run/old/bench.txt" "$run/new/bench.txt"
