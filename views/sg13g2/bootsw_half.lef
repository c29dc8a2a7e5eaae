VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bootsw_half
  CLASS BLOCK ;
  FOREIGN bootsw_half 0 0 ;
  ORIGIN 0 0 ;
  SIZE 80.390 BY 76.870 ;
  SYMMETRY X Y ;
  PIN RF
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 79.390 6.810 80.390 8.010 ;
    END
  END RF
  PIN BB
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 48.850 0.030 61.370 0.630 ;
    END
  END BB
  PIN VBBS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 79.390 11.310 80.390 11.910 ;
    END
  END VBBS
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0.030 10.170 1.030 10.770 ;
    END
  END CLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 17.590 39.560 18.590 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 76.310 0.630 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 76.310 0.000 80.390 17.590 ;
      RECT 0.000 0.630 76.310 17.590 ;
      RECT 39.560 17.590 80.390 76.870 ;
      RECT 0.000 18.590 39.560 76.870 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 48.850 0.630 ;
      RECT 61.370 0.000 80.390 6.810 ;
      RECT 0.000 0.630 61.370 10.170 ;
      RECT 61.370 6.810 79.390 11.910 ;
      RECT 79.390 8.010 80.390 11.310 ;
      RECT 1.030 10.170 61.370 10.770 ;
      RECT 0.000 10.770 61.370 76.870 ;
      RECT 61.370 11.910 80.390 76.870 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 80.390 76.870 ;
    LAYER Metal4 ;
      RECT 0.000 0.000 80.390 76.870 ;
    LAYER Metal5 ;
      RECT 0.000 0.000 80.390 76.870 ;
    LAYER TopMetal1 ;
      RECT 0.000 0.000 80.390 76.870 ;
    LAYER TopMetal2 ;
      RECT 41.870 0.730 63.430 11.630 ;
      RECT 12.300 11.630 74.820 75.760 ;
  END
END bootsw_half

END LIBRARY
