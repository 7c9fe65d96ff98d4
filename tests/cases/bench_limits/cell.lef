VERSION 5.7 ;
MACRO sky130_fcg_sc_hd__limit_1
  CLASS CORE ;
  SIZE 5.980 BY 2.720 ;
END sky130_fcg_sc_hd__limit_1
END LIBRARY
