#!/bin/bash
# scripts/bench.tcl, bin_edges.tcl, edges_check.tcl, device_leak.tcl and device_table.tcl on
# bad input: a cell that is not a clock gate, an unknown corner or model set, the R+C
# netlist and the definition each missing, emptied, cut half-way and with one line garbled
# (the netlist also without its .ends, the definition also not given: each stopped before
# ngspice), a missing variants netlist, variants with other ports or under the second
# model set, no kit, a missing or garbled list; device_table.tcl on a device run whose
# transistor line lacks the channel, junction and GIDL terms, holds a term that is not a
# number, whose terms miss the total by more than their rounding (1.1e-5 of it), whose size
# line lacks its GIDL figure, or that names a transistor of a size not probed. Each must stop
# with one line that says why and a non-zero exit, and leave a result already written where
# it was. The terms missing the total by 0.9e-5 of it (six digits' rounding) are accepted.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
run=$root/build/tests/bench_badinput
rm -rf "$run"; mkdir -p "$run"
kitspice=$PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
def=$root/cells/icgtg/definition.tcl
out=$run/bench.txt
echo "a result built before" > "$out"
fail=0
expect() {  # description, pattern of the one line, then the command
  local what=$1 pattern=$2; shift 2
  local text rc
  text=$("$@" 2>&1); rc=$?
  if [ $rc -ne 0 ] && [ "$(grep -c . <<<"$text")" -eq 1 ] && grep -Eq -- "$pattern" <<<"$text"; then
    echo "bench_badinput: $what -> $text"
  else
    echo "bench_badinput: $what: want one line matching '$pattern' and a non-zero exit, got rc=$rc:"
    head -3 <<<"$text"; fail=1
  fi
  if [ "$(cat "$out")" != "a result built before" ]; then echo "bench_badinput: $what touched the result"; fail=1; fi
}
bench=(tclsh "$root/scripts/bench.tcl")
expect "not a clock gate (kit inv_1)" "no CLK port: not a clock gate" \
  "${bench[@]}" sky130_fd_sc_hd__inv_1 tt_025C_1v80 "$kitspice" "$out" -def "$def"
expect "unknown corner" "unknown corner 'xx_000C_0v00'" \
  "${bench[@]}" sky130_fd_sc_hd__dlclkp_1 xx_000C_0v00 "$kitspice" "$out" -def "$def"
expect "missing netlist" "no netlist .*missing.spice" \
  "${bench[@]}" sky130_fd_sc_hd__dlclkp_1 tt_025C_1v80 "$run/missing.spice" "$out" -def "$def"
expect "cell not in the netlist" "no .subckt sky130_fcg_sc_hd__nocell_1" \
  "${bench[@]}" sky130_fcg_sc_hd__nocell_1 tt_025C_1v80 "$kitspice" "$out" -def "$def"
expect "missing definition" "no definition file" \
  "${bench[@]}" sky130_fd_sc_hd__dlclkp_1 tt_025C_1v80 "$kitspice" "$out" -def "$run/none.tcl"
expect "no kit" "nokit" \
  env -u PDK_ROOT "${bench[@]}" sky130_fd_sc_hd__dlclkp_1 tt_025C_1v80 "$kitspice" "$out" -def "$def"
# The R+C netlist (icgtg_1's, from the main build) and the definition: besides removed
# (above), each emptied, cut half-way (the first half of its bytes) and one line garbled
# (a resistor of 44O.067, which ngspice reads as 44; the latch node); the netlist also
# without its .ends. Each stops before ngspice: no run folder is made.
gcell=sky130_fcg_sc_hd__icgtg_1
grc=$root/build/$gcell/rc.spice
[ -s "$grc" ] || make -s --no-print-directory -C "$root" "build/$gcell/rc.spice" \
  || { echo "bench_badinput: the main build's rc.spice of $gcell could not be made"; exit 1; }
bad() {  # kind (emptied, cut, ends, or a perl substitution of one line), source, copy
  case $1 in
    emptied) : > "$3" ;;
    cut) head -c $(( $(wc -c < "$2") / 2 )) "$2" > "$3" ;;
    ends) grep -v '^\.ends' "$2" > "$3" ;;
    *) perl -pe "$1" "$2" > "$3" && [ "$(diff "$2" "$3" | grep -c '^>')" -eq 1 ] ;;
  esac || { echo "bench_badinput: the copy $3 could not be made" >&2; return 1; }
}
gexpect() {  # as expect, on icgtg_1 with the given netlist and definition; no run folder
  local what=$1 pattern=$2 net=$3 d=$4
  expect "$what" "$pattern" "${bench[@]}" $gcell tt_025C_1v80 "$net" "$out" -def "$d"
  if [ -e "${out%.txt}.run" ]; then echo "bench_badinput: $what: the bench's run folder was made"; fail=1; fi
}
bad emptied "$grc" "$run/rc_emptied.spice" && gexpect "R+C netlist emptied" "^bench: FAIL the R\+C netlist \S+/rc_emptied\.spice is empty$" "$run/rc_emptied.spice" "$def"
bad cut "$grc" "$run/rc_cut.spice" && gexpect "R+C netlist cut half-way" "^bench: FAIL the R\+C netlist \S+/rc_cut\.spice has no \.ends after \.subckt $gcell \(cut short\)$" "$run/rc_cut.spice" "$def"
bad ends "$grc" "$run/rc_ends.spice" && gexpect "R+C netlist without its .ends" "^bench: FAIL the R\+C netlist \S+/rc_ends\.spice has no \.ends after \.subckt $gcell \(cut short\)$" "$run/rc_ends.spice" "$def"
bad 'if (!$g && /^R/) { $g = s/[0-9](\.[0-9]+)$/O$1/ }' "$grc" "$run/rc_garbled.spice" \
  && gexpect "R+C netlist garbled (a resistor 44O.067)" "^bench: FAIL the R\+C netlist \S+/rc_garbled\.spice line [0-9]+ 'R0 GCLK GCLK\.t1 44O\.067': a resistor or capacitor is two nodes and a number$" "$run/rc_garbled.spice" "$def"
gexpect "definition not given" "^bench: FAIL no definition given \(-def <definition\.tcl>\)$" "$grc" ""
bad emptied "$def" "$run/def_emptied.tcl" && gexpect "definition emptied" "^bench: FAIL the definition \S+/def_emptied\.tcl is empty$" "$grc" "$run/def_emptied.tcl"
bad cut "$def" "$run/def_cut.tcl" && gexpect "definition cut half-way" "^bench: FAIL the definition \S+/def_cut\.tcl (cannot be read: missing close-brace|sets no def\(latch_node\))$" "$grc" "$run/def_cut.tcl"
bad 's/^(set def\(latch_node\)\s+)M /${1}MM /' "$def" "$run/def_garbled.tcl" \
  && gexpect "definition garbled (the latch node)" "^bench: FAIL latch node 'MM' \(def\(latch_node\) of the definition \S+/def_garbled\.tcl\) is not a node of \.subckt $gcell in \S+/rc\.spice$" "$grc" "$run/def_garbled.tcl"
bad 's/^(set def\(latch_node)\)/$1/' "$def" "$run/def_paren.tcl" \
  && gexpect "definition garbled (the latch node's parenthesis)" "^bench: FAIL the definition \S+/def_paren\.tcl sets no def\(latch_node\)$" "$grc" "$run/def_paren.tcl"
expect "missing variants netlist" "no variants netlist .*none.spice" \
  "${bench[@]}" sky130_fd_sc_hd__dlclkp_1 tt_025C_1v80 "$kitspice" "$out" -def "$def" -variants "$run/none.spice"
expect "unknown model set" "unknown model set 'nokit_models'" \
  "${bench[@]}" sky130_fd_sc_hd__dlclkp_1 tt_025C_1v80 "$kitspice" "$out" -def "$def" -models nokit_models
expect "variants under the second model set" "-variants: the bin-edge variants are the primary model set's" \
  "${bench[@]}" sky130_fd_sc_hd__dlclkp_1 tt_025C_1v80 "$kitspice" "$out" -def "$def" -variants "$run/none.spice" -models original
printf '.subckt sky130_fd_sc_hd__dlclkp_1__e1m GATE CLK VGND VNB VPB VPWR GCLK\n.ends\n' > "$run/swapped.spice"
expect "variant with other ports" "variant .* has ports 'GATE CLK" \
  "${bench[@]}" sky130_fd_sc_hd__dlclkp_1 tt_025C_1v80 "$kitspice" "$out" -def "$def" -variants "$run/swapped.spice"
# bin_edges.tcl: its outputs go to a folder that already holds a result
edges=(tclsh "$root/scripts/bin_edges.tcl")
eout=$run/edges
mkdir -p "$eout"; out=$eout/edges.txt; echo "a result built before" > "$out"
expect "bin_edges: not a clock gate" "no CLK port: not a clock gate" \
  "${edges[@]}" sky130_fd_sc_hd__inv_1 tt_025C_1v80 "$kitspice" "$eout"
expect "bin_edges: unknown corner" "unknown corner 'xx_000C_0v00'" \
  "${edges[@]}" sky130_fd_sc_hd__dlclkp_1 xx_000C_0v00 "$kitspice" "$eout"
expect "bin_edges: missing netlist" "no netlist .*missing.spice" \
  "${edges[@]}" sky130_fd_sc_hd__dlclkp_1 tt_025C_1v80 "$run/missing.spice" "$eout"
for k in cut garbled; do  # the R+C netlist read whole before ngspice (spice_read.tcl)
  [ $k = cut ] && w="has no \.ends after \.subckt $gcell \(cut short\)" || w="line [0-9]+ 'R0 GCLK GCLK\.t1 44O\.067': a resistor or capacitor is two nodes and a number"
  expect "bin_edges: R+C netlist $k" "^bin_edges: FAIL the R\+C netlist \S+/rc_$k\.spice $w$" \
    "${edges[@]}" $gcell tt_025C_1v80 "$run/rc_$k.spice" "$eout"
done
expect "bin_edges: no kit" "nokit" \
  env -u PDK_ROOT "${edges[@]}" sky130_fd_sc_hd__dlclkp_1 tt_025C_1v80 "$kitspice" "$eout"
# edges_check.tcl: a missing list, a garbled line
check=(tclsh "$root/scripts/edges_check.tcl")
printf 'parked sky130_fd_sc_hd__dlclkp_1 !CLK&!GATE 1.0e-9\nparked sky130_fd_sc_hd__dlclkp_1 !CLK&GATE\n' > "$run/garbled.txt"
expect "edges_check: missing list" "no file .*none.txt" "${check[@]}" "$run/none.txt" "$out"
expect "edges_check: garbled line" "bad line 'parked sky130_fd_sc_hd__dlclkp_1 !CLK&GATE'" "${check[@]}" "$run/garbled.txt" "$out"
# device_leak.tcl: its outputs go to a folder that already holds a result
leak=(tclsh "$root/scripts/device_leak.tcl")
dout=$run/devices
mkdir -p "$dout"; out=$dout/devices.txt; echo "a result built before" > "$out"
dl="sky130_fd_sc_hd__dlclkp_1=$kitspice"
expect "device_leak: not a clock gate" "no CLK port: not a clock gate" \
  "${leak[@]}" tt_025C_1v80 original "$dout" "sky130_fd_sc_hd__inv_1=$kitspice"
expect "device_leak: unknown corner" "unknown corner 'xx_000C_0v00'" "${leak[@]}" xx_000C_0v00 original "$dout" "$dl"
expect "device_leak: unknown model set" "unknown model set 'nokit_models'" "${leak[@]}" tt_025C_1v80 nokit_models "$dout" "$dl"
expect "device_leak: missing netlist" "no netlist .*missing.spice" \
  "${leak[@]}" tt_025C_1v80 original "$dout" "sky130_fd_sc_hd__dlclkp_1=$run/missing.spice"
for k in cut garbled; do
  [ $k = cut ] && w="has no \.ends after \.subckt $gcell \(cut short\)" || w="line [0-9]+ 'R0 GCLK GCLK\.t1 44O\.067': a resistor or capacitor is two nodes and a number"
  expect "device_leak: R+C netlist $k" "^device_leak: FAIL the R\+C netlist \S+/rc_$k\.spice $w$" \
    "${leak[@]}" tt_025C_1v80 original "$dout" "$gcell=$run/rc_$k.spice"
done
expect "device_leak: not cell=netlist" "'$kitspice' is not <cell>=<rc.spice>" "${leak[@]}" tt_025C_1v80 original "$dout" "$kitspice"
expect "device_leak: no kit" "nokit" env -u PDK_ROOT "${leak[@]}" tt_025C_1v80 original "$dout" "$dl"
# device_table.tcl: a missing run, a garbled line; the page already written stays
table=(tclsh "$root/scripts/device_table.tcl")
tout=$run/table
mkdir -p "$tout" "$run/runs/tt_025C_1v80.combined"; out=$tout/devices.md; echo "a result built before" > "$out"
expect "device_table: missing run" "no device run .*tt_025C_1v80.combined/devices.txt" "${table[@]}" "$run/none" "$tout" tt_025C_1v80
printf 'corner tt_025C_1v80\nmodels combined\nvdd 1.80\ndevice sky130_fd_pr__nfet_01v8 0.42 0.15 4e-14\n' > "$run/runs/tt_025C_1v80.combined/devices.txt"
expect "device_table: garbled line" "bad line 'device sky130_fd_pr__nfet_01v8 0.42 0.15 4e-14'" "${table[@]}" "$run/runs" "$tout" tt_025C_1v80
expect "device_table: unknown corner" "unknown corner 'xx_000C_0v00'" "${table[@]}" "$run/runs" "$tout" xx_000C_0v00
# one line of the made-up runs of compare_worst.sh changed (the primary set's run); $1 the
# case, $2 the line's start, $3 what replaces it
dcase() {
  local d=$run/dt/$1
  mkdir -p "$d"; cp -r "$root"/tests/cases/device_table/*.*/ "$d/"
  local f=$d/tt_025C_1v80.combined/devices.txt
  awk -v a="$2" -v b="$3" 'index($0, a) == 1 { $0 = b; n++ } { print } END { exit n != 1 }' "$f" > "$f.new" && mv "$f.new" "$f" \
    || { echo "bench_badinput: $1: no single line starting '$2'" >&2; return 1; }
  echo "$d"
}
x2='dev sky130_fcg_sc_hd__gate_1 !CLK&GATE X2 sky130_fd_pr__pfet_01v8_hvt 1 0.15 d=C g=D s=VPWR'
d=$(dcase old_format "$x2" "$x2 2e-10") || fail=1
expect "device_table: a transistor without its three terms" "bad line '$x2 2e-10'" "${table[@]}" "$d" "$tout" tt_025C_1v80
d=$(dcase not_a_number "$x2" "$x2 5e-11 3e-11 n/a 2e-10") || fail=1
expect "device_table: a term not a number" "bad line '$x2 5e-11 3e-11 n/a 2e-10'" "${table[@]}" "$d" "$tout" tt_025C_1v80
d=$(dcase negative "$x2" "$x2 5e-11 3e-11 -1.2e-10 2e-10") || fail=1
expect "device_table: a term below 0" "bad line '$x2 5e-11 3e-11 -1.2e-10 2e-10'" "${table[@]}" "$d" "$tout" tt_025C_1v80
d=$(dcase missing_total "$x2" "$x2 5e-11 3e-11 1.2e-10") || fail=1
expect "device_table: a transistor without its total" "bad line '$x2 5e-11 3e-11 1.2e-10'" "${table[@]}" "$d" "$tout" tt_025C_1v80
# 2e-10 and 1.1e-5 of it off: 2.2e-15 (GIDL 1.200022e-10)
d=$(dcase no_sum "$x2" "$x2 5e-11 3e-11 1.200022e-10 2e-10") || fail=1
expect "device_table: terms 1.1e-5 off their total" "terms of '$x2 5e-11 3e-11 1.200022e-10 2e-10' add up to 2.00002e-10 W, not its total 2e-10 W" \
  "${table[@]}" "$d" "$tout" tt_025C_1v80
d=$(dcase no_sum_below "$x2" "$x2 5e-11 3e-11 1.199978e-10 2e-10") || fail=1
expect "device_table: terms 1.1e-5 below their total" "add up to 1.99998e-10 W, not its total 2e-10 W" "${table[@]}" "$d" "$tout" tt_025C_1v80
d=$(dcase no_gidl_figure "device sky130_fd_pr__pfet_01v8_hvt 1 0.15" "device sky130_fd_pr__pfet_01v8_hvt 1 0.15 1e-12 sky130_fcg_sc_hd__gate_1") || fail=1
expect "device_table: a size without its GIDL figure" "bad line 'device sky130_fd_pr__pfet_01v8_hvt 1 0.15 1e-12 sky130_fcg_sc_hd__gate_1'" "${table[@]}" "$d" "$tout" tt_025C_1v80
d=$(dcase unprobed "$x2" "dev sky130_fcg_sc_hd__gate_1 !CLK&GATE X2 sky130_fd_pr__pfet_01v8_hvt 2 0.15 d=C g=D s=VPWR 5e-11 3e-11 1.2e-10 2e-10") || fail=1
expect "device_table: a transistor of a size not probed" "X2 is of a size the run did not probe" "${table[@]}" "$d" "$tout" tt_025C_1v80
d=$(dcase twice "dev sky130_fcg_sc_hd__gate_1 !CLK&GATE X3" "$x2 5e-11 3e-11 1.2e-10 2e-10") || fail=1
expect "device_table: a transistor twice" "sky130_fcg_sc_hd__gate_1 !CLK&GATE X2 twice" "${table[@]}" "$d" "$tout" tt_025C_1v80
# the pass side: 0.9e-5 of the total off either way (GIDL 1.200018e-10, 1.199982e-10)
for g in 1.200018e-10 1.199982e-10; do
  d=$(dcase "in_sum_$g" "$x2" "$x2 5e-11 3e-11 $g 2e-10") || fail=1
  if text=$("${table[@]}" "$d" "$run/dt/out_$g" tt_025C_1v80 2>&1); then
    echo "bench_badinput: device_table: terms 0.9e-5 off their total accepted ($g)"
  else
    echo "bench_badinput: device_table: terms 0.9e-5 off their total ($g) refused: $text"; fail=1
  fi
done
exit $fail
