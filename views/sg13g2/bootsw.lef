VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bootsw
  CLASS BLOCK ;
  FOREIGN bootsw 0 0 ;
  ORIGIN 0 0 ;
  SIZE 94.290 BY 81.670 ;
  SYMMETRY X Y ;
  PIN RF
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 93.290 6.810 94.290 8.010 ;
    END
  END RF
  PIN BB
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 55.480 0.030 76.160 0.630 ;
    END
  END BB
  PIN VBBS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 93.290 11.310 94.290 11.910 ;
    END
  END VBBS
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0.030 10.210 1.030 10.810 ;
    END
  END CLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 17.790 45.170 18.790 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 92.630 0.630 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 92.630 0.000 94.290 17.790 ;
      RECT 0.000 0.630 92.630 17.790 ;
      RECT 45.170 17.790 94.290 81.670 ;
      RECT 0.000 18.790 45.170 81.670 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 1.030 10.210 ;
      RECT 1.030 0.000 55.480 10.810 ;
      RECT 76.160 0.000 93.290 11.910 ;
      RECT 93.290 0.000 94.290 6.810 ;
      RECT 55.480 0.630 76.160 81.670 ;
      RECT 93.290 8.010 94.290 11.310 ;
      RECT 0.000 10.810 55.480 81.670 ;
      RECT 76.160 11.910 94.290 81.670 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 94.290 81.670 ;
    LAYER Metal4 ;
      RECT 0.000 0.000 94.290 81.670 ;
    LAYER Metal5 ;
      RECT 0.000 0.000 94.290 81.670 ;
    LAYER TopMetal1 ;
      RECT 0.000 0.000 94.290 81.670 ;
    LAYER TopMetal2 ;
      RECT 47.480 0.730 78.220 11.630 ;
      RECT 17.290 11.630 91.140 80.670 ;
  END
END bootsw

END LIBRARY
