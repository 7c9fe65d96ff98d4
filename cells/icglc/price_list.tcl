# The price list of the long-channel rival: what each picosecond of setup buys in parked
# leakage. Each point is a sizing of this cell's transistors (schematic names), benched on
# the R+C extraction of this layout with only those transistors' W and L rewritten
# (scripts/resize.tcl; every resistor and capacitor as drawn), at every corner of the
# study's table, and judged against the kit's gate as the cell itself is (docs/compare.md,
# "The price list"). From the sizing of icgc2_1 (the kit's timing within a few ps) to every
# device that is off while CLK is parked long: pull-ups at L 0.25 um, nFETs at L 0.17 um, the
# longest below the nfet_01v8 model's bin step at L 0.18 (in the bin above it the model's
# off current grows with L: W 0.42 um at ss_100C_1v60 0.065 pA at L 0.18, 4.2 pA at L 0.25,
# against 0.105 pA at L 0.15; no figure here rests on that bin).
#   point <name> {<device> <W> <L> ...} <what> ?drawn <cell>?
# A point with no devices is the cell as drawn. A point another cell draws ("drawn") checks
# the rewriting: that cell's schematic must have the point's sizes, and the point's figures
# must be that cell's own within the limits of tech/price.tcl (scripts/price_check.tcl).
point icgc2 {MP1 1 0.155 MP2 0.7 0.155 MP9 1 0.16} "icgc2_1's sizing: every pull-up at L 0.155-0.16 um" drawn sky130_fcg_sc_hd__icgc2_1
point cell {} "the cell: CK-inverter, output and GATE pull-ups at L 0.18, 0.175, 0.16 um"
point latch {MP2 0.7 0.17 MP4 1 0.18} "and the GATE and latch-inverter pull-ups at L 0.17 and 0.18 um"
point pfets {MP1 1 0.25 MP2 0.7 0.25 MP4 1 0.25 MP9 1 0.25} "every pull-up that is off while parked at L 0.25 um"
point all {MP1 1 0.25 MP2 0.7 0.25 MP4 1 0.25 MP9 1 0.25 MN0 0.45 0.17 MN2 0.42 0.17 MN4 0.5 0.17 MN8 0.42 0.17} "and every nFET that is off while parked at L 0.17 um"
