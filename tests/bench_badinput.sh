#!/bin/bash
# scripts/bench.tcl, bin_edges.tcl and edges_check.tcl on bad input: a cell that is not a
# clock gate, an unknown corner, a missing netlist, definition or variants netlist, variants
# with other ports, no kit, a missing or garbled list. Each must stop with one line that
# says why and a non-zero exit, and leave a result already written where it was.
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
exit $fail
