VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bootsw
  CLASS BLOCK ;
  FOREIGN bootsw 0 0 ;
  ORIGIN 0 0 ;
  SIZE 100.820 BY 81.470 ;
  SYMMETRY X Y ;
  PIN RF
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 99.790 6.810 100.790 8.010 ;
    END
  END RF
  PIN BB
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 64.660 0.030 90.440 0.630 ;
    END
  END BB
  PIN VBBS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 99.790 12.010 100.790 12.610 ;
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
        RECT 0.030 17.590 53.840 18.590 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 100.790 0.630 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.630 100.820 17.590 ;
      RECT 53.840 17.590 100.820 81.470 ;
      RECT 0.000 18.590 53.840 81.470 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 1.030 10.210 ;
      RECT 1.030 0.000 64.660 10.810 ;
      RECT 90.440 0.000 99.790 12.610 ;
      RECT 99.790 0.000 100.820 6.810 ;
      RECT 64.660 0.630 90.440 81.470 ;
      RECT 99.790 8.010 100.820 12.010 ;
      RECT 0.000 10.810 64.660 81.470 ;
      RECT 90.440 12.610 100.820 81.470 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 100.820 81.470 ;
    LAYER Metal4 ;
      RECT 0.000 0.000 100.820 81.470 ;
    LAYER Metal5 ;
      RECT 0.000 0.000 100.820 81.470 ;
    LAYER TopMetal1 ;
      RECT 0.000 0.000 100.820 81.470 ;
    LAYER TopMetal2 ;
      RECT 56.150 0.730 92.500 11.850 ;
      RECT 17.290 11.850 99.300 80.470 ;
  END
END bootsw

END LIBRARY
