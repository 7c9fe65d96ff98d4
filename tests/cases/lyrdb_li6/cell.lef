VERSION 5.7 ;
MACRO testcell
  SIZE 2.760 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.085 0.400 0.255 0.900 ;
    END
  END A
END testcell
END LIBRARY
