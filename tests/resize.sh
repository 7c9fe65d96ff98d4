#!/bin/bash
# scripts/resize.tcl on a small extraction (tests/cases/resize/): each schematic transistor
# found by its nets (an unlabelled net bound through the stack), the right line rewritten
# and nothing else; bad input fails with a one-line message and writes nothing.
set -u
cd "$(dirname "$0")/.."
d=tests/cases/resize
run=build/tests/resize
rm -rf "$run"; mkdir -p "$run"
C=sky130_fcg_sc_hd__rtest_1
fail=0
ok() { echo "resize: ok: $1"; }
bad() { echo "resize: FAIL $1"; fail=1; }
# the lower nFET of the stack (MN1: X to VGND) is X0 of the extraction, the upper (MN0) X2
if tclsh scripts/resize.tcl $C $d/sch.spice $d/rc.spice $run/a.spice MN1 0.42 0.25 MP0 1.2 0.2 > $run/a.log 2>&1; then
  changed=$(diff <(tail -n +2 $run/a.spice) $d/rc.spice | grep '^<' | sed 's/^< //')
  want=$'X0 VGND.t0 A.t1 a_110_47.t1 VNB.t0 sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.06 ps=0.7 w=0.42 l=0.25\nX1 Y.t1 A.t2 VPWR.t0 VPB.t0 sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.5 as=0.26 ps=2.5 w=1.2 l=0.2'
  [ "$changed" = "$want" ] && ok "MN1 and MP0 rewritten, nothing else" || { bad "the rewritten lines are not MN1's and MP0's:"; echo "$changed"; }
else bad "a valid resize failed: $(cat $run/a.log)"; fi
tclsh scripts/resize.tcl $C $d/sch.spice $d/rc.spice $run/b.spice -point $d/price_list.tcl stack > $run/b.log 2>&1 \
  && grep -q 'w=0.42 l=0.25$' $run/b.spice && [ "$(grep -c 'l=0.25' $run/b.spice)" -eq 1 ] \
  && ok "-point gives the point's sizes" || bad "-point did not give the point's sizes"
# bad input: each must exit non-zero with one line and write no output
expect_fail() {
  local what=$1 want=$2; shift 2
  rm -f $run/out.spice
  if out=$(tclsh scripts/resize.tcl "$@" 2>&1); then bad "$what: accepted"; return; fi
  if [ "$(grep -c . <<<"$out")" -ne 1 ] || ! grep -q -- "$want" <<<"$out"; then bad "$what: not the message '$want': $out"; return; fi
  [ -e $run/out.spice ] && { bad "$what: wrote an output"; return; }
  ok "$what: $out"
}
expect_fail "unknown transistor" "no transistor MN7" $C $d/sch.spice $d/rc.spice $run/out.spice MN7 0.42 0.2
expect_fail "missing netlist" "no netlist" $C $d/sch.spice $d/none.spice $run/out.spice MN1 0.42 0.2
expect_fail "W not a number" "must be numbers" $C $d/sch.spice $d/rc.spice $run/out.spice MN1 0.4x2 0.2
expect_fail "sizes not triples" "triples" $C $d/sch.spice $d/rc.spice $run/out.spice MN1 0.42
expect_fail "unknown point" "no point 'long'" $C $d/sch.spice $d/rc.spice $run/out.spice -point $d/price_list.tcl long
expect_fail "unknown cell" "no transistor of subckt" sky130_fcg_sc_hd__none_1 $d/sch.spice $d/rc.spice $run/out.spice MN1 0.42 0.2
# an extraction a transistor short, and one whose stack nFETs cannot be told apart
sed '/^X2 /d' $d/rc.spice > $run/short.spice
expect_fail "a transistor missing" "3 transistors, the extraction 2" $C $d/sch.spice $run/short.spice $run/out.spice MN1 0.42 0.2
sed 's/^X0 VGND.t0 A.t1 a_110_47.t1/X0 VGND.t0 A.t1 Y.t3/; s/^X2 a_110_47.t0 A.t0 Y.t0/X2 VGND.t1 A.t0 Y.t0/' $d/rc.spice > $run/par.spice
expect_fail "parallel nFETs where the schematic stacks them" "has no match" $C $d/sch.spice $run/par.spice $run/out.spice MN1 0.42 0.2
# two transistors alike on the same nets in both netlists: either match would do, but a
# rewrite must name one device, so the script refuses
sed 's/^XMN1 X A VGND VNB/XMN1 Y A X VNB/' $d/sch.spice > $run/twin.sch.spice
sed 's/^X0 VGND.t0 A.t1 a_110_47.t1 VNB.t0/X0 Y.t2 A.t1 a_110_47.t1 VNB.t0/' $d/rc.spice > $run/twin.spice
expect_fail "two transistors on the same nets" "match more than one" $C $run/twin.sch.spice $run/twin.spice $run/out.spice MN1 0.42 0.2
exit $fail
