VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bootsw
  CLASS BLOCK ;
  FOREIGN bootsw 0 0 ;
  ORIGIN 0 0 ;
  SIZE 92.470 BY 81.670 ;
  SYMMETRY X Y ;
  PIN RF
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 91.470 6.810 92.470 8.010 ;
    END
  END RF
  PIN BB
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 54.460 0.030 75.140 0.630 ;
    END
  END BB
  PIN VBBS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 91.470 11.310 92.470 11.910 ;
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
        RECT 0.030 17.790 44.150 18.790 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 89.060 0.630 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 89.060 0.000 92.470 17.790 ;
      RECT 0.000 0.630 89.060 17.790 ;
      RECT 44.150 17.790 92.470 81.670 ;
      RECT 0.000 18.790 44.150 81.670 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 54.460 0.630 ;
      RECT 75.140 0.000 92.470 6.810 ;
      RECT 0.000 0.630 75.140 10.210 ;
      RECT 75.140 6.810 91.470 11.910 ;
      RECT 91.470 8.010 92.470 11.310 ;
      RECT 1.030 10.210 75.140 10.810 ;
      RECT 0.000 10.810 75.140 81.670 ;
      RECT 75.140 11.910 92.470 81.670 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 92.470 81.670 ;
    LAYER Metal4 ;
      RECT 0.000 0.000 92.470 81.670 ;
    LAYER Metal5 ;
      RECT 0.000 0.000 92.470 81.670 ;
    LAYER TopMetal1 ;
      RECT 0.000 0.000 92.470 81.670 ;
    LAYER TopMetal2 ;
      RECT 46.460 0.730 77.200 11.630 ;
      RECT 16.270 11.630 87.570 80.670 ;
  END
END bootsw

END LIBRARY
