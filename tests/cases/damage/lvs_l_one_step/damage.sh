# MP7 (the output pFET) one 5 nm grid step longer in the schematic: L 0.15 -> 0.155, 3.3%
# against the kit netgen setup's 1% L tolerance.  MP7 has no parallel or series twin
# (no other device on VPWR/NB/GCLK) that netgen could combine it with.
f=cells/icgtg/sky130_fcg_sc_hd__icgtg_1.sch
perl -0pi -e 's/(\{name=MP7\nL=)0\.15\n/${1}0.155\n/' $f
grep -A1 '{name=MP7$' $f | grep -qx 'L=0.155'
