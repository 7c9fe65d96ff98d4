#!/bin/bash
# A ~/.spiceinit must not move the project's figures: with tests/cases/spiceinit/spiceinit as
# the user's ~/.spiceinit, a deck that sets nothing (probe.sp) gives other figures (so the
# file does change results), while one ngspice step of the project (the arc re-simulation of
# the first cell at tt) gives the same figures as with an empty HOME.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
case_dir=tests/cases/spiceinit
run=$root/build/tests/spiceinit
rm -rf "$run"; mkdir -p "$run/plain" "$run/hostile"
cp "$case_dir/spiceinit" "$run/hostile/.spiceinit"
# the probe runs in the kit's mode like every deck of the project, but without -n
flags=$(echo 'source scripts/kit.tcl; puts [kit::ngspice_flags]' | tclsh) || { echo "spiceinit: FAIL no ngspice flags from scripts/kit.tcl"; exit 1; }
probe() { (cd "$run/$1" && HOME=$run/$1 ngspice $flags -b "$root/$case_dir/probe.sp" 2>&1 | grep -E '^vb ') ; }
p0=$(probe plain); p1=$(probe hostile)
if [ -z "$p0" ] || [ "$p0" = "$p1" ]; then
  echo "spiceinit: FAIL the .spiceinit does not change the probe deck ('$p0' vs '$p1'): this test would prove nothing"; exit 1
fi
cell=$(make -s --no-print-directory list-cells | cut -d' ' -f1)
corner=tt_025C_1v80
make -s --no-print-directory "build/$cell/rc.spice" || { echo "spiceinit: FAIL no netlist of $cell"; exit 1; }
for h in plain hostile; do
  HOME=$run/$h tclsh scripts/arc_check.tcl "$cell" $corner "build/$cell/rc.spice" lib/sky130_fcg_sc_hd__$corner.lib \
    "$run/$h/arc" > "$run/$h/arc.log" 2>&1
done
a0=$(grep -o 'simulated [0-9.]* ns' "$run/plain/arc.log"); a1=$(grep -o 'simulated [0-9.]* ns' "$run/hostile/arc.log")
if [ -z "$a0" ] || [ "$a0" != "$a1" ]; then
  echo "spiceinit: FAIL the arc check moved under the .spiceinit ('$a0' vs '$a1')"; exit 1
fi
echo "spiceinit: PASS the .spiceinit moves the probe (${p0##* } -> ${p1##* } V) but not $cell's arc ($a0 both)"
