# The kit's standard-cell template for sky130_fd_sc_hd, measured once from the kit's
# GDS (inv_1, nand2_1, dfxtp_1, dlclkp_1; see scripts/template_check.py, which re-measures
# it in CI). Units: um. Every layout script and check reads these values.
set template(row_height)   2.72
set template(site_width)   0.46
set template(rail_width)   0.48     ;# met1 rails centred on y=0 and y=row_height
set template(li_rail)      {-0.085 0.085}
set template(nwell)        {1.305 2.91}   ;# y extent; x extends 0.19 past each edge
set template(nsdm)         {-0.19 1.015}  ;# full-width strip
set template(psdm)         {1.355 2.91}
set template(hvtp)         {1.25 2.72}
set template(areaid_sc)    {0 2.72}
set template(ndiff_top_max)    0.89     ;# keeps n diffusion inside the NSDM strip
set template(pdiff_bottom_min) 1.48     ;# keeps p diffusion inside PSDM/HVTP strips
set template(site)         unithd
