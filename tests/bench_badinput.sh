#!/bin/bash
# scripts/bench.tcl, bin_edges.tcl, edges_check.tcl, device_leak.tcl and device_table.tcl on
# bad input: a cell that is not a clock gate, an unknown corner or model set, a missing
# netlist, definition or variants netlist, variants with other ports or under the second
# model set, no kit, a missing or garbled list. Each must stop with one line that says why
# and a non-zero exit, and leave a result already written where it was.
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
exit $fail
