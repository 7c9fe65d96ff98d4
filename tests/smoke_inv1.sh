#!/bin/bash
# Smoke test of the verification loop on the kit's sky130_fd_sc_hd__inv_1: Magic extraction
# (extract unique, ext2spice lvs) against the kit's netlist, compared by netgen with the
# kit's setup, must be a unique match with 6 nets and 2 devices, and the LVS step's port
# order check must find the kit cell's own order (A VGND VNB VPB VPWR Y, the .subckt line
# of the kit's netlist) in the definition (cases/smoke_inv1/definition.tcl), the
# extraction and the kit's netlist.
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
run=$root/build/tests/smoke_inv1
rm -rf "$run"; mkdir -p "$run"; cd "$run"
kit=$PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd
def=$root/tests/cases/smoke_inv1/definition.tcl
MAG=$kit/mag/sky130_fd_sc_hd__inv_1.mag OUT=lay.spice MODE=lvs \
  magic -dnull -noconsole -rcfile "$PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc" "$root/scripts/magic_extract.tcl" > extract.log 2>&1
LAYOUT=lay.spice SCHEMATIC=$kit/spice/sky130_fd_sc_hd.spice DEF=$def CELL=sky130_fd_sc_hd__inv_1 REPORT=lvs.rpt \
  netgen -batch source "$root/scripts/netgen_lvs.tcl" > lvs.log 2>&1 || { tail -1 lvs.log; exit 1; }
grep -Eq 'Number of nets: *6 *\|Number of nets: *6 *$' lvs.rpt || { echo "smoke: inv_1 does not have 6 nets on both sides"; exit 1; }
grep -Eq 'Number of devices: *2 *\|Number of devices: *2 *$' lvs.rpt || { echo "smoke: inv_1 does not have 2 devices on both sides"; exit 1; }
kitorder=$(sed -n 's/^\.subckt sky130_fd_sc_hd__inv_1 //p' "$kit/spice/sky130_fd_sc_hd.spice")
[ "$kitorder" = "A VGND VNB VPB VPWR Y" ] || { echo "smoke: the kit's netlist lists inv_1's ports as '$kitorder'"; exit 1; }
for side in definition layout schematic; do
  grep -Eq "^  $side +$kitorder \(" lvs.rpt || { echo "smoke: the LVS report does not give the $side order $kitorder"; exit 1; }
done
echo "smoke: sky130_fd_sc_hd__inv_1 matches uniquely, 6 nets, 2 devices, ports $kitorder in all three"
