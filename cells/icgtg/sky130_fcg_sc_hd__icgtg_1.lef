MACRO sky130_fcg_sc_hd__icgtg_1
  CLASS CORE ;
  FOREIGN sky130_fcg_sc_hd__icgtg_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.980 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.393000 ;
    PORT
      LAYER li1 ;
        RECT 0.515 1.570 0.685 1.900 ;
        RECT 1.535 1.640 1.705 1.970 ;
        RECT 4.125 1.360 4.295 1.690 ;
        RECT 2.215 0.800 2.385 1.130 ;
      LAYER met1 ;
        RECT 0.485 1.830 0.715 1.880 ;
        RECT 1.505 1.830 1.735 1.950 ;
        RECT 0.485 1.690 4.325 1.830 ;
        RECT 0.485 1.590 0.715 1.690 ;
        RECT 1.505 1.660 1.735 1.690 ;
        RECT 2.185 1.080 2.415 1.690 ;
        RECT 4.095 1.380 4.325 1.690 ;
        RECT 2.155 0.850 2.445 1.080 ;
    END
  END CLK
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.280800 ;
    PORT
      LAYER li1 ;
        RECT 1.195 0.255 1.365 2.465 ;
    END
  END GATE
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.595 0.085 0.765 0.610 ;
        RECT 2.975 0.085 3.145 0.585 ;
        RECT 4.885 0.085 5.055 0.610 ;
        RECT 0.000 -0.085 5.980 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 5.980 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.980 1.000 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 6.170 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 5.980 2.805 ;
        RECT 0.595 2.110 0.765 2.635 ;
        RECT 2.975 2.135 3.145 2.635 ;
        RECT 4.045 2.000 4.215 2.635 ;
        RECT 4.885 2.000 5.055 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 5.980 2.960 ;
    END
  END VPWR
  PIN GCLK
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.429000 ;
    PORT
      LAYER li1 ;
        RECT 5.630 0.255 5.800 2.465 ;
    END
  END GCLK
  OBS
      LAYER li1 ;
        RECT 0.175 1.045 0.345 2.440 ;
        RECT 0.845 1.045 1.015 1.125 ;
        RECT 0.175 0.875 1.015 1.045 ;
        RECT 0.175 0.280 0.345 0.875 ;
        RECT 0.845 0.795 1.015 0.875 ;
        RECT 1.875 0.255 2.045 2.465 ;
        RECT 2.555 0.255 2.725 2.465 ;
        RECT 2.895 1.820 3.065 1.900 ;
        RECT 3.525 1.820 3.695 2.465 ;
        RECT 2.895 1.650 3.695 1.820 ;
        RECT 2.895 1.570 3.065 1.650 ;
        RECT 3.185 0.770 3.355 1.100 ;
        RECT 3.525 0.255 3.695 1.650 ;
        RECT 4.045 1.015 4.215 1.095 ;
        RECT 4.465 1.015 4.635 2.330 ;
        RECT 4.805 1.360 4.975 1.690 ;
        RECT 5.290 1.015 5.460 1.325 ;
        RECT 4.045 0.845 5.460 1.015 ;
        RECT 4.045 0.280 4.215 0.845 ;
        RECT 4.465 0.765 4.635 0.845 ;
      LAYER met1 ;
        RECT 1.845 0.615 2.075 0.690 ;
        RECT 3.155 0.615 3.385 1.080 ;
        RECT 4.775 0.615 5.005 1.670 ;
        RECT 1.845 0.475 5.005 0.615 ;
        RECT 1.845 0.400 2.075 0.475 ;
  END
END sky130_fcg_sc_hd__icgtg_1
END LIBRARY

