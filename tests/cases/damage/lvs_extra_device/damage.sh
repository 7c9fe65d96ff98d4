# Deliberate test bug: tests/damage.sh applies it to a copy, and the named step must catch it.
# One device more in the schematic: a copy of MN0 named MN8 with its drain on MB (MB to
# VGND, gate CLK).  No other device has those terminals, so netgen cannot merge it into
# a parallel one: the schematic has 17 devices, the layout 16.
f=$CELL_DIR/$CELL.sch
grep -q '{name=MN8$' $f && exit 1
perl -0ne 'print "$1\n" if /(C \{sky130_fd_pr\/nfet_01v8\.sym\} 0 0 0 0 \{name=MN0\n.*?\n\}\n)/s' $f \
  | sed 's/ 0 0 0 0 {name=MN0$/ 0 600 0 0 {name=MN8/' > mn8.tmp
grep -q '^spiceprefix=X$' mn8.tmp || exit 1
cat mn8.tmp >> $f && rm mn8.tmp
cat >> $f <<'SCH'
C {lab_pin.sym} 20 570 0 0 {name=l101 sim_pinnumber=1 lab=MB}
C {lab_pin.sym} -20 600 0 0 {name=l102 sim_pinnumber=1 lab=CLK}
C {lab_pin.sym} 20 630 0 0 {name=l103 sim_pinnumber=1 lab=VGND}
C {lab_pin.sym} 20 600 0 0 {name=l104 sim_pinnumber=1 lab=VNB}
SCH
