#!/bin/sh
# Stops a run on a missing or unknown kit with a one-line message that says nokit.
# Usage: scripts/kit_check.sh   (reads PDK_ROOT and PDK; PDK defaults to sky130A)
pdk=${PDK:-sky130A}
if [ -z "$PDK_ROOT" ]; then echo "nokit: PDK_ROOT is not set"; exit 2; fi
if [ "$pdk" != sky130A ]; then echo "nokit: unknown kit '$pdk' (this library is drawn for sky130A only)"; exit 2; fi
for f in libs.tech/magic/sky130A.magicrc libs.tech/magic/sky130A.tech \
         libs.tech/netgen/sky130A_setup.tcl libs.tech/klayout/drc/sky130A_mr.drc \
         libs.tech/combined/sky130.lib.spice libs.tech/ngspice/sky130.lib.spice \
         libs.tech/xschem/xschemrc \
         libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds \
         libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice \
         libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__tapvpwrvgnd_1.mag; do
  if [ ! -f "$PDK_ROOT/$pdk/$f" ]; then echo "nokit: $PDK_ROOT/$pdk/$f is missing"; exit 2; fi
done
# The kit's tech file must be the one this template was measured on.
grep -q '^ *tech' "$PDK_ROOT/$pdk/libs.tech/magic/sky130A.tech" && \
  grep -q 'sky130A' "$PDK_ROOT/$pdk/libs.tech/magic/sky130A.tech" || { echo "nokit: $PDK_ROOT/$pdk is not a sky130A kit"; exit 2; }
exit 0
