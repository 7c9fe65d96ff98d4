#!/bin/bash
# LVS just inside the kit setup's tolerance, and the schematic netlist following its symbol.
#  - The kit's netgen setup (sky130A_setup.tcl, the MOS transistors' `tolerance {w 0.01}
#    {l 0.01}`) allows W and L 1% apart, measured as netgen measures it: 2|a - b| / (a + b)
#    (PropertyCheckMismatch of netgen's base/netcmp.c). MP7 of icgtg_1 (the output pFET, no
#    parallel or series twin) at 0.98% either side of the layout's W and L in the
#    schematic (cases/lvs_limits/inside.txt) must pass the real lvs.ok step; the damage
#    cases lvs_w_past_* and lvs_l_past_* put it at 1.02% and must fail.
#  - sch.spice is rebuilt when the cell's .sym changes (xschem takes the .subckt port order
#    from the symbol): a touched .sym makes make remake it, and a .sym with CLK and GATE
#    exchanged gives a netlist that lists GATE first.
# Each case runs on a copy of the cells (CELLROOT) with its own build folder (B), starting
# from the main build's netlists copied with their dates, so nothing is extracted again.
# Usage: tests/lvs_limits.sh
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
cell=sky130_fcg_sc_hd__icgtg_1
base=icgtg
run=build/tests/lvs_limits
rm -rf "$run"; mkdir -p "$run"
fail=0
make -s --no-print-directory "build/$cell/lvs.spice" "build/$cell/sch.spice" \
  || { echo "lvs_limits: the main build's netlists of $cell could not be made"; exit 1; }
# copy NAME: cells and the main build's two netlists, dates kept
copy() {
  local d=$run/$1
  mkdir -p "$d/build/$cell" && cp -a cells "$d/" && cp -a "build/$cell/lvs.spice" "build/$cell/sch.spice" "$d/build/$cell/"
}
mk() {  # NAME, make arguments
  local d=$run/$1; shift
  make --no-print-directory -C "$root" CELLROOT="$root/$d/cells" B="$root/$d/build" "$@"
}

# 1. W and L just inside the tolerance: each must pass lvs.ok, with the edit in sch.spice
inside() {  # name property value measure relative
  local name=$1 key=$2 value=$3 measure=$4 rel=$5
  local d=$run/$name; copy "$name"
  local sch=$d/cells/$base/$cell.sch out rc
  case $key in
    W) perl -0pi -e "s/(\\{name=MP7\\nL=0\\.155\\nW=)1\\n/\${1}$value\\n/" "$sch" ;;
    L) perl -0pi -e "s/(\\{name=MP7\\nL=)0\\.155\\n/\${1}$value\\n/" "$sch" ;;
    *) echo "lvs_limits: $name: unknown property $key"; return 1 ;;
  esac
  if ! grep -A2 '{name=MP7$' "$sch" | grep -qx "$key=$value"; then
    echo "lvs_limits: $name: MP7's $key could not be set to $value"; return 1
  fi
  out=$(mk "$name" "$root/$d/build/$cell/lvs.ok" 2>&1); rc=$?
  if ! grep -Eq "^XMP7 .* $key=$value " "$d/build/$cell/sch.spice"; then
    echo "lvs_limits: $name: the schematic netlist does not carry $key=$value"; return 1
  elif [ $rc -ne 0 ]; then
    echo "lvs_limits: $name: MP7 $key $value ($measure by netgen's measure): FAIL, wanted a pass:"; tail -3 <<<"$out"; return 1
  elif ! grep -q "^netgen_lvs: PASS $cell " "$d/build/$cell/lvs.rpt"; then
    echo "lvs_limits: $name: lvs.ok passed without a PASS verdict"; return 1
  fi
  echo "lvs_limits: $name: MP7 $key $value ($measure by netgen's measure, $rel of the layout's) passes: $(tail -1 "$d/build/$cell/lvs.rpt")"
}
names=()
while read -r name key value measure rel; do
  [ -n "$name" ] && [ "${name:0:1}" != "#" ] || continue
  names+=("$name")
  mkdir -p "$run/$name"
  { inside "$name" "$key" "$value" "$measure" "$rel"; echo "exit $?"; } > "$run/$name.result" 2>&1 &
done < tests/cases/lvs_limits/inside.txt
[ ${#names[@]} -eq 4 ] || { echo "lvs_limits: cases/lvs_limits/inside.txt holds ${#names[@]} cases, not 4"; fail=1; }

# 2. sch.spice follows the .sym: touched, and with CLK and GATE exchanged
touched() {
  local name=sym_touched d=$run/sym_touched
  copy "$name"
  local net=$d/build/$cell/sch.spice sym=$d/cells/$base/$cell.sym
  if ! mk "$name" -q "$root/$net"; then
    echo "lvs_limits: $name: the copied sch.spice is not up to date before the .sym is touched"; return 1
  fi
  touch "$sym"
  if mk "$name" -q "$root/$net"; then
    echo "lvs_limits: $name: sch.spice is still up to date after its .sym changed"; return 1
  elif ! mk "$name" "$root/$net" > "$d/make.log" 2>&1 || [ ! "$net" -nt "$sym" ]; then
    echo "lvs_limits: $name: make did not remake sch.spice after its .sym changed"; return 1
  fi
  echo "lvs_limits: $name: a touched .sym makes make remake sch.spice"
}
edited() {
  local name=sym_edited d=$run/sym_edited
  copy "$name"
  local net=$d/build/$cell/sch.spice sym=$d/cells/$base/$cell.sym
  awk '{ l[NR] = $0 } /^B 5 .*[{]name=CLK / { i = NR } /^B 5 .*[{]name=GATE / { j = NR }
    END { if (!i || !j) exit 1; t = l[i]; l[i] = l[j]; l[j] = t; for (k = 1; k <= NR; k++) print l[k] }' "$sym" > "$sym.new" \
    && mv "$sym.new" "$sym" || { echo "lvs_limits: $name: the .sym could not be edited"; return 1; }
  if ! mk "$name" "$root/$net" > "$d/make.log" 2>&1; then
    echo "lvs_limits: $name: make failed on the edited .sym:"; tail -3 "$d/make.log"; return 1
  elif ! grep -q "^\.subckt $cell GATE CLK VGND VNB VPB VPWR GCLK$" "$net"; then
    echo "lvs_limits: $name: sch.spice does not follow the edited .sym: $(grep '^\.subckt' "$net")"; return 1
  fi
  echo "lvs_limits: $name: the .sym with GATE first gives $(grep '^\.subckt' "$net")"
}
for t in touched edited; do { $t; echo "exit $?"; } > "$run/$t.result" 2>&1 & done
wait
for r in "${names[@]}" touched edited; do
  grep -v '^exit ' "$run/$r.result"
  [ "$(tail -1 "$run/$r.result")" = "exit 0" ] || fail=1
done
exit $fail
