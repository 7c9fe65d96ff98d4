#!/bin/bash
# A build writes only under build/ (and the system temp folder): never into the source tree
# (cells/, lib/, docs/ and the rest of the repository), the kit's install (libs.ref,
# libs.tech), ../shared or HOME (an empty one, here).  Three parts, each judged here:
#  1. the state comparison itself (tests/tree_state.sh) on a scratch tree: each kind of
#     write (a file added, removed, grown, touched; a folder added) in each kind of root
#     must be found, alone, and a write under the left-out build/ folder must not;
#  2. the build of one of our cells (GDS, LEF, both extractions, LVS, Magic and KLayout
#     DRC, through make) and of one kit gate (both extractions, LVS against the kit's
#     netlist, Magic DRC, LEF and GDS, through the same scripts), each step required to
#     pass, with every file of those roots recorded before and after (type, size, mtime):
#     nothing may be added, changed or removed;
#  3. the planted cases of tests/cases/no_writes/planted/: a deliberate bug patched into a
#     copy of the scripts, run on a copy of the cells and on a kit of links whose
#     gate folder is a real folder (so no planted write reaches the real kit), must be
#     caught naming the file it wrote, and nothing else. (Each runs the steps its bug is
#     in, its file `steps`.)
# The last line is the verdict. Usage: tests/no_writes.sh [CELL]
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
export PDK=${PDK:-sky130A}
run=$root/build/tests/no_writes
state=$root/tests/tree_state.sh
kitgate=sky130_fd_sc_hd__dlclkp_1
cell=${1:-$(make --no-print-directory list-cells | awk '{print $1}')}
jobs=$(nproc 2>/dev/null || echo 2)
rm -rf "$run"; mkdir -p "$run"
# an empty HOME, watched with the rest: no tool may keep settings or a history there
export HOME=$run/home
mkdir -p "$HOME"
bad=0
say() { echo "no_writes: $*"; }
miss() { say "$*"; bad=1; }

# ---- 1. the comparison on a scratch tree ------------------------------------------------
# tests/cases/no_writes/compare_cases.txt: name, pass|fail, where a fail must be found (and
# nothing elsewhere), a change made in the scratch tree (repo/ with repo/build left out,
# kit/, shared/, home/).
scratch() {
  rm -rf "$1"; mkdir -p "$1"/repo/{cells/c,lib,docs,build/x} "$1"/kit/mag "$1"/shared "$1"/home "$1"/tmp
  echo layout > "$1"/repo/cells/c/c.mag; echo lib > "$1"/repo/lib/a.lib; echo doc > "$1"/repo/docs/d.md
  echo kit > "$1"/kit/mag/k.mag; echo note > "$1"/shared/NOTES.md
  # every entry dated in the past: a write now moves a date even within one clock tick
  find "$1" -exec touch -h -d '2020-01-01 00:00:00' {} +
}
while read -r name want where change; do
  s=$run/compare/$name
  scratch "$s"
  st() { "$state" -x "$s/repo/build" "$s/repo" "$s/kit" "$s/shared" "$s/home"; }
  st > "$s/before" || { miss "compare $name: no state"; continue; }
  ( cd "$s" && eval "$change" ) || { miss "compare $name: the change could not be made"; continue; }
  st > "$s/after" || { miss "compare $name: no state"; continue; }
  found=$("$state" -c "$s/before" "$s/after"); rc=$?
  if [ $rc -gt 1 ]; then miss "compare $name: the comparison could not run: $found"
  elif [ "$want" = fail ] && [ $rc -eq 1 ] && grep -vq "^[a-z]* $s/$where[/ ]" <<<"$found"; then
    miss "compare $name: found, but not only in $where: $(grep -v "^[a-z]* $s/$where[/ ]" <<<"$found" | head -1)"
  elif [ "$want" = fail ] && [ $rc -eq 1 ]; then say "compare $name: found in $where ($(tail -1 <<<"$found" | sed "s|$s/||"))"
  elif [ "$want" = pass ] && [ $rc -eq 0 ]; then say "compare $name: nothing found, as it should"
  else miss "compare $name: wanted $want, the comparison said: ${found:-nothing}"; fi
done < <(grep -v '^#' tests/cases/no_writes/compare_cases.txt | grep .)
# A listing cut short or garbled is no state: the comparison must refuse it.
s=$run/compare/garbled; scratch "$s"
"$state" "$s/repo" > "$s/before"; sed '2s/^./? /' "$s/before" > "$s/after"
if "$state" -c "$s/before" "$s/after" > /dev/null; then miss "compare garbled: a garbled listing was taken as a state"
else say "compare garbled: refused"; fi
: > "$s/after"
if "$state" -c "$s/before" "$s/after" > /dev/null; then miss "compare empty: an empty listing was taken as a state"
else say "compare empty: refused"; fi

# ---- 2 and 3: the build of one cell and one kit gate ------------------------------------
# build_one RUN SCRIPTS CELLROOT STEP...: steps of the cell, cell:<make target> (through
# make), and of the kit gate, kit:rc (make), kit:ext_lvs, kit:lvs (against the kit's
# netlist), kit:drc, kit:lef, kit:gds (the same scripts, by hand: the kit's gates have no
# sign-off rules). Each step must pass; one that does not is printed and makes it return 1.
ALL_STEPS="cell:layout.gds cell:cell.lef cell:lvs.spice cell:rc.spice cell:lvs.ok cell:drc_magic.ok
  cell:drc_klayout.ok kit:rc kit:ext_lvs kit:lvs kit:drc kit:lef kit:gds"
magic_in() {  # folder, script, then environment settings for it
  local dir=$1 script=$2; shift 2
  mkdir -p "$dir" && ( cd "$dir" && env "$@" magic -dnull -noconsole \
    -rcfile "$PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc" "$script" < /dev/null > log 2>&1 )
}
build_one() {
  local r=$1 scripts=$2 cells=$3 b=$1/build; shift 3
  local k=$b/$kitgate kmag=$PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/mag/$kitgate.mag
  local kspice=$PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
  local ok=0 targets=() reports=() st
  for st in "$@"; do
    case $st in
      cell:*) targets+=("$b/$cell/${st#cell:}") ;;
      kit:rc) targets+=("$k/rc.spice") ;;
      kit:ext_lvs) reports+=(ext_lvs/log) ;;
      kit:lvs) reports+=(ext_lvs/log lvs.rpt) ;;
      kit:drc) reports+=(drc_magic.rpt) ;;
      kit:lef) reports+=(lef/log) ;;
      kit:gds) reports+=(gds/log) ;;
      *) echo "  no step $st"; return 1 ;;
    esac
  done
  mkdir -p "$k"
  if [ ${#targets[@]} -gt 0 ]; then
    make --no-print-directory -j"$jobs" -C "$root" S="$scripts" CELLROOT="$cells" B="$b" "${targets[@]}" \
      > "$r/make.log" 2>&1 || { echo "  make: $(tail -1 "$r/make.log")"; ok=1; }
  fi
  has() { [[ " ${reports[*]} " == *" $1 "* ]]; }
  has ext_lvs/log && magic_in "$k/ext_lvs" "$scripts/magic_extract.tcl" MAG="$kmag" OUT=../lvs.spice MODE=lvs &
  has drc_magic.rpt && magic_in "$k/drc_magic" "$scripts/magic_drc.tcl" MAG="$kmag" REPORT=../drc_magic.rpt &
  has lef/log && magic_in "$k/lef" "$scripts/magic_lef.tcl" MAG="$kmag" OUT=../cell.lef &
  if has gds/log; then
    # the kit's .mag names the kit's GDS (GDS_FILE): Magic copies the cell from it
    mkdir -p "$k/gds"; printf '%s\n' "locking disable" "load [file rootname $kmag]" "gds write ../layout.gds" \
      "if {[file size ../layout.gds] > 0} { puts \"gds: PASS $kitgate written\" }" "quit -noprompt" > "$k/gds/gds.tcl"
    magic_in "$k/gds" "$k/gds/gds.tcl" &
  fi
  wait
  if has lvs.rpt && [ -s "$k/lvs.spice" ]; then
    ( cd "$k" && LAYOUT=lvs.spice SCHEMATIC="$kspice" DEF="$root/kitcells/dlclkp/definition.tcl" CELL=$kitgate REPORT=lvs.rpt \
      netgen -batch source "$scripts/netgen_lvs.tcl" < /dev/null > lvs.log 2>&1 )
  fi
  for st in "${reports[@]}"; do
    v=$("$root/scripts/verdict.sh" "$k/$st") || { echo "  $kitgate $st: $v"; ok=1; }
  done
  return $ok
}
# set_roots: the folders a build must leave alone, into the array roots (-x: left out)
set_roots() {
  roots=(-x "$root/build" -x "$root/.git" "$root" "$PDK_ROOT/$PDK/libs.ref" "$PDK_ROOT/$PDK/libs.tech" "$HOME")
  [ -d "$root/../shared" ] && roots+=("$root/../shared")
  return 0
}

# 2. the build as it is
r=$run/clean; mkdir -p "$r"
set_roots
"$state" "${roots[@]}" > "$r/before" || miss "clean: no state before the build"
if ! out=$(build_one "$r" "$root/scripts" "$root/cells" $ALL_STEPS); then
  miss "clean: a step of $cell or $kitgate did not pass, so the test proves nothing:"; echo "$out"
fi
"$state" "${roots[@]}" > "$r/after" || miss "clean: no state after the build"
found=$("$state" -c "$r/before" "$r/after"); rc=$?
case $rc in
  0) say "clean: the build of $cell and $kitgate wrote nothing outside build/ ($(wc -l < "$r/after") entries watched)" ;;
  1) miss "clean: the build wrote outside build/:"; head -20 <<<"$found" ;;
  *) miss "clean: the comparison could not run: $found" ;;
esac

# 3. planted cases: their own copy of the cells and a kit of links
kit_of_links() {  # real kit root, new kit root: the folders down to the gate's are real, its .mag a copy
  local real=$1/$PDK new=$2/$PDK
  mkdir -p "$new/libs.ref/sky130_fd_sc_hd/mag"
  ln -s "$real/libs.tech" "$new/libs.tech"
  for d in "$real"/libs.ref/*; do [ "${d##*/}" = sky130_fd_sc_hd ] || ln -s "$d" "$new/libs.ref/"; done
  for d in "$real"/libs.ref/sky130_fd_sc_hd/*; do [ "${d##*/}" = mag ] || ln -s "$d" "$new/libs.ref/sky130_fd_sc_hd/"; done
  # only the .mag files: a planted write to a link of any other file would reach the real kit
  for m in "$real"/libs.ref/sky130_fd_sc_hd/mag/*.mag; do
    [ "${m##*/}" = $kitgate.mag ] && cp "$m" "$new/libs.ref/sky130_fd_sc_hd/mag/" || ln -s "$m" "$new/libs.ref/sky130_fd_sc_hd/mag/"
  done
}
for c in tests/cases/no_writes/planted/*/; do
  name=$(basename "$c"); r=$run/planted/$name
  # expect: the write that must be found; within: the folder every found entry must be in;
  # steps: the steps of build_one the bug is in
  expect=$(cat "$c/expect" 2>/dev/null); within=$(cat "$c/within" 2>/dev/null); steps=$(cat "$c/steps" 2>/dev/null)
  [ -n "$expect" ] && [ -n "$within" ] && [ -n "$steps" ] || { miss "planted $name: no expect, within or steps file"; continue; }
  mkdir -p "$r"; cp -r scripts cells "$r/"
  ( cd "$r" && bash "$root/$c/damage.sh" ) || { miss "planted $name: the bug could not be planted"; continue; }
  if diff -rq scripts "$r/scripts" > /dev/null; then miss "planted $name: the copy of the scripts is unchanged"; continue; fi
  kit_of_links "$PDK_ROOT" "$r/pdk"
  (
    # an empty HOME of its own; the real roots, the copy of the cells and the kit of links
    # (its real folders) watched
    HOME=$r/home; mkdir -p "$HOME"
    set_roots; proots=("${roots[@]}" "$r/cells" "$r/pdk/$PDK/libs.ref")
    PDK_ROOT=$r/pdk
    "$state" "${proots[@]}" > "$r/before" || exit 3
    build_one "$r" "$r/scripts" "$r/cells" $steps > "$r/steps.txt" || exit 4
    "$state" "${proots[@]}" > "$r/after" || exit 3
    "$state" -c "$r/before" "$r/after" > "$r/found"
  )
  rc=$?
  if [ $rc -eq 0 ]; then miss "planted $name: NOT caught (nothing written outside build/ was found)"
  elif [ $rc -eq 4 ]; then miss "planted $name: a step did not pass: $(cat "$r/steps.txt")"
  elif [ $rc -ne 1 ]; then miss "planted $name: the comparison could not run ($(cat "$r/found" 2>/dev/null))"
  elif ! grep -Eq -- "$expect" "$r/found"; then miss "planted $name: caught, but not by '$expect':"; head -5 "$r/found"
  elif grep -vqF -- "$within" "$r/found"; then miss "planted $name: writes found outside $within too:"; grep -vF -- "$within" "$r/found" | head -5
  else say "planted $name: caught: $(grep -E -- "$expect" "$r/found" | head -1 | sed "s|$r/||")"; fi
done

if [ $bad -eq 0 ]; then say "PASS nothing written outside build/ by the build of $cell and $kitgate; every planted write found"
else say "FAIL see the lines above"; exit 1; fi
