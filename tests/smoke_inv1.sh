#!/bin/bash
# Smoke test of the verification loop on the kit's sky130_fd_sc_hd__inv_1: Magic extraction
# (extract unique, ext2spice lvs) against the kit's netlist, compared by netgen with the
# kit's setup, must be a unique match with 6 nets and 2 devices.
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
run=$root/build/tests/smoke_inv1
rm -rf "$run"; mkdir -p "$run"; cd "$run"
kit=$PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd
MAG=$kit/mag/sky130_fd_sc_hd__inv_1.mag OUT=lay.spice MODE=lvs \
  magic -dnull -noconsole -rcfile "$PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc" "$root/scripts/magic_extract.tcl" > extract.log 2>&1
LAYOUT=lay.spice SCHEMATIC=$kit/spice/sky130_fd_sc_hd.spice CELL=sky130_fd_sc_hd__inv_1 REPORT=lvs.rpt \
  netgen -batch source "$root/scripts/netgen_lvs.tcl" > lvs.log 2>&1 || { tail -1 lvs.log; exit 1; }
grep -Eq 'Number of nets: *6 *\|Number of nets: *6 *$' lvs.rpt || { echo "smoke: inv_1 does not have 6 nets on both sides"; exit 1; }
grep -Eq 'Number of devices: *2 *\|Number of devices: *2 *$' lvs.rpt || { echo "smoke: inv_1 does not have 2 devices on both sides"; exit 1; }
echo "smoke: sky130_fd_sc_hd__inv_1 matches uniquely, 6 nets, 2 devices"
