VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bootsw
  CLASS BLOCK ;
  FOREIGN bootsw 0 0 ;
  ORIGIN 0 0 ;
  SIZE 130.910 BY 81.470 ;
  SYMMETRY X Y ;
  PIN RF
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 129.880 6.810 130.880 8.010 ;
    END
  END RF
  PIN BB
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 85.060 0.030 109.820 0.630 ;
    END
  END BB
  PIN VBBS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 129.880 11.310 130.880 11.910 ;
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
        RECT 0.030 17.590 71.690 18.590 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 130.880 0.630 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.630 130.910 17.590 ;
      RECT 71.690 17.590 130.910 81.470 ;
      RECT 0.000 18.590 71.690 81.470 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 1.030 10.170 ;
      RECT 1.030 0.000 85.060 10.770 ;
      RECT 109.820 0.000 129.880 11.910 ;
      RECT 129.880 0.000 130.910 6.810 ;
      RECT 85.060 0.630 109.820 81.470 ;
      RECT 129.880 8.010 130.910 11.310 ;
      RECT 0.000 10.770 85.060 81.470 ;
      RECT 109.820 11.910 130.910 81.470 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 130.910 81.470 ;
    LAYER Metal4 ;
      RECT 0.000 0.000 130.910 81.470 ;
    LAYER Metal5 ;
      RECT 0.000 0.000 130.910 81.470 ;
    LAYER TopMetal1 ;
      RECT 0.000 0.000 130.910 81.470 ;
    LAYER TopMetal2 ;
      RECT 74.000 0.730 111.880 11.630 ;
      RECT 19.330 11.630 129.390 80.470 ;
  END
END bootsw

END LIBRARY
