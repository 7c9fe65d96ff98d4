# Deliberate test bug: tests/damage.sh applies it to a copy, and the harness must refuse the case.
# The typical Liberty's nominal voltage changed: the library's header, which every cell reads.
perl -pi -e 's/^(\s*nom_voltage : )1\.8;/${1}1.7;/' lib/sky130_fcg_sc_hd__tt_025C_1v80.lib
grep -q '^ *nom_voltage : 1\.7;' lib/sky130_fcg_sc_hd__tt_025C_1v80.lib
