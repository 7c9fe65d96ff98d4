# The areas compare.tcl reads for tests/cases/compare_ties (the kit gate's SIZE; the gate's equal)
VERSION 5.7 ;
MACRO sky130_fd_sc_hd__dlclkp_1
  SIZE 6.440 BY 2.720 ;
END sky130_fd_sc_hd__dlclkp_1
MACRO sky130_fcg_sc_hd__icgx_1
  SIZE 6.440 BY 2.720 ;
END sky130_fcg_sc_hd__icgx_1
END LIBRARY
