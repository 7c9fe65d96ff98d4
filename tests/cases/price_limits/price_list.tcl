# A price list for the limit cases of scripts/price_check.tcl: one point a cell draws.
point near {MP1 1 0.155 MP9 1 0.16} "the drawn cell's sizing" drawn sky130_fcg_sc_hd__pdrawn_1
point far {MP1 1 0.25 MP9 1 0.25} "a point no cell draws"
