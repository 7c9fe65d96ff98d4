#!/bin/bash
# The delay runs of the bench and of the characteriser time GCLK's fall only from a settled
# GCLK (within 1% of VDD of a rail before CLK falls and at the end), doubling the wait at most
# three times. The band on each side of each rail, just inside (0.99%) and just past (1.01%),
# through each script's own decision; then a gate too slow to settle (icglc_1 with its output
# pull-up at W 0.42, L 4 um, written into its extraction) must stop both, each with one line.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
run=$root/build/tests/settle
rm -rf "$run"; mkdir -p "$run"
fail=0
out=$(tclsh <<'TCL' 2>&1
source scripts/bench.tcl
source scripts/characterize.tcl
set bad 0
foreach vdd {1.6 1.8 1.95} {
    foreach {frac want} {0.0099 1 0.0101 0} {
        foreach v [list [expr {$frac * $vdd}] [expr {(1 - $frac) * $vdd}] [expr {-$frac * $vdd}] [expr {(1 + $frac) * $vdd}]] {
            set b [bench::at_rail $v $vdd]
            set c [expr {[char::off_rail $v $vdd] <= $char::settled}]
            if {$b != $want || $c != $want} { puts "settle: FAIL GCLK at $v V of $vdd V: bench says [expr {$b ? {settled} : {not}}], characterize.tcl [expr {$c ? {settled} : {not}}]"; set bad 1 }
        }
    }
}
if {$bench::settled != 0.01 || $char::settled != 0.01} { puts "settle: FAIL the band is $bench::settled (bench) and $char::settled (characterize.tcl), not 0.01 of VDD"; set bad 1 }
if {!$bad} { puts "settle: the band holds 0.99% and refuses 1.01% of VDD off either rail, in both scripts" }
exit $bad
TCL
) || fail=1
echo "$out"
# A gate whose GCLK needs a doubled wait at ss (the price list's point "pfets": every pull-up
# of icglc_1 at L 0.25 um; the scripts as they are measure it, `make pricecheck`), run by
# copies of the two scripts allowed no doubling: each must stop with one line and write no
# result.
C=sky130_fcg_sc_hd__icglc_1
k=ss_100C_1v60
net=build/$C/price/pfets/resized.spice
make -s --no-print-directory "$net" || { echo "settle: FAIL no point pfets of $C"; exit 1; }
mkdir -p "$run/copy/scripts"; cp -r tech "$run/copy/"; cp scripts/kit.tcl scripts/spice_read.tcl scripts/def_read.tcl scripts/bench.tcl scripts/characterize.tcl "$run/copy/scripts/"
sed -i 's/^\(    variable settle_tries\) *3 /\1 0 /' "$run/copy/scripts/bench.tcl" "$run/copy/scripts/characterize.tcl"
[ "$(grep -c '^    variable settle_tries 0 ' "$run"/copy/scripts/{bench,characterize}.tcl | awk -F: '{s+=$2} END {print s}')" -eq 2 ] \
  || { echo "settle: FAIL the copies could not be given no doubling"; exit 1; }
want="GCLK has not settled at"
for step in bench char; do
  if [ $step = bench ]; then
    tclsh "$run/copy/scripts/bench.tcl" $C $k "$net" "$run/bench.txt" -def cells/icglc/definition.tcl > "$run/bench.log" 2>&1; rc=$?; o=$run/bench.txt; log=$run/bench.log
  else
    tclsh "$run/copy/scripts/characterize.tcl" $C $k "$net" "$run/char.lib" -lef cells/icglc/$C.lef -def cells/icglc/definition.tcl > "$run/char.log" 2>&1; rc=$?; o=$run/char.lib; log=$run/char.log
  fi
  if [ $rc -eq 0 ] || [ -e "$o" ]; then echo "settle: FAIL $step measured a GCLK that had not settled"; fail=1
  elif ! grep -q "$want" "$log"; then echo "settle: FAIL $step stopped, but not on the settling: $(tail -1 "$log")"; fail=1
  else echo "settle: $step with no doubling refused it: $(grep "$want" "$log" | head -1)"; fi
done
exit $fail
