# The price list's check (scripts/price_check.tcl): how closely a sizing rewritten into a
# layout's extraction (scripts/resize.tcl) must predict a drawn layout of that sizing, on
# the study's bench, at every corner of its table.
set price(leak_rel)  0.05     ;# each parked state's leakage: within 5% of the drawn layout's
set price(time_abs)  2e-12    ;# CLK->GCLK delays and transitions, setup and hold: within 2 ps
# A point's Liberty fragment (characterize.tcl, `pchar`) backs only the bench's figures of the
# point (`pricecross`): its constraint tables at the bench's two constraint points, 0.05/0.05
# and 0.15/0.15 ns (CLK/GATE slew), rather than the cells' three slews, halve its cost; a
# bench point outside them would stop the cross-check.
set price(cslews)    {0.05 0.15}
