VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO divider4
  CLASS BLOCK ;
  FOREIGN divider4 0 0 ;
  ORIGIN 0 0 ;
  SIZE 90.830 BY 44.550 ;
  SYMMETRY X Y ;
  PIN CK2X
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal3 ;
        RECT 69.490 0.000 69.770 0.700 ;
    END
  END CK2X
  PIN RSTN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 61.790 0.000 62.070 0.700 ;
    END
  END RSTN
  PIN P0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 16.140 43.850 16.420 44.550 ;
    END
  END P0
  PIN P1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 34.840 43.850 35.120 44.550 ;
    END
  END P1
  PIN P2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 53.540 43.850 53.820 44.550 ;
    END
  END P2
  PIN P3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 72.240 43.850 72.520 44.550 ;
    END
  END P3
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 42.330 90.800 43.330 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 1.650 90.800 2.650 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 90.830 1.650 ;
      RECT 0.000 2.650 90.830 42.330 ;
      RECT 0.000 43.330 90.830 44.550 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 90.830 44.550 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 61.790 0.700 ;
      RECT 62.070 0.000 69.490 0.700 ;
      RECT 69.770 0.000 72.520 43.850 ;
      RECT 72.520 0.000 90.830 44.550 ;
      RECT 0.000 0.700 69.770 43.850 ;
      RECT 0.000 43.850 16.140 44.550 ;
      RECT 16.420 43.850 34.840 44.550 ;
      RECT 35.120 43.850 53.540 44.550 ;
      RECT 53.820 43.850 72.240 44.550 ;
    LAYER Metal4 ;
      RECT 0.000 0.000 90.830 44.550 ;
    LAYER Metal5 ;
      RECT 0.000 0.000 90.830 44.550 ;
  END
END divider4

END LIBRARY
