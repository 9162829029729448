VERSION 5.7 ;
MACRO PADTEST
  CLASS CORE ;
  SIZE 0.960 BY 2.940 ;
  PIN EXACT
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 1.160 0.865 1.365 ;
    END
  END EXACT
  PIN SPLIT
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 0.315 0.385 0.420 ;
        RECT 0.095 0.420 0.380 0.525 ;
    END
  END SPLIT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 2.810 0.960 3.070 ;
    END
  END VDD
END PADTEST
END LIBRARY
