VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bootsw
  CLASS BLOCK ;
  FOREIGN bootsw 0 0 ;
  ORIGIN 0 0 ;
  SIZE 191.300 BY 105.920 ;
  SYMMETRY X Y ;
  PIN RF
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 190.175 0.125 191.300 10.830 ;
    END
  END RF
  PIN BB
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 109.560 0.000 181.120 1.125 ;
    END
  END BB
  PIN VBBS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 190.175 12.135 191.300 12.735 ;
    END
  END VBBS
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER met2 ;
        RECT 0.000 10.630 1.125 11.230 ;
    END
  END CLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 18.540 92.765 19.540 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 191.300 1.125 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 191.300 105.920 ;
    LAYER met1 ;
      RECT 0.000 1.125 191.300 18.540 ;
      RECT 92.765 18.540 191.300 105.920 ;
      RECT 0.000 19.540 92.765 105.920 ;
    LAYER met2 ;
      RECT 0.000 0.000 1.125 10.630 ;
      RECT 1.125 0.000 109.560 11.230 ;
      RECT 181.120 0.000 190.175 12.735 ;
      RECT 190.175 0.000 191.300 0.125 ;
      RECT 109.560 1.125 181.120 105.920 ;
      RECT 190.175 10.830 191.300 12.135 ;
      RECT 0.000 11.230 109.560 105.920 ;
      RECT 181.120 12.735 191.300 105.920 ;
    LAYER met3 ;
      RECT 0.000 0.000 191.300 105.920 ;
    LAYER met4 ;
      RECT 0.000 0.000 191.300 105.920 ;
    LAYER met5 ;
      RECT 94.790 1.030 183.025 1.495 ;
      RECT 0.125 1.495 189.285 105.920 ;
  END
END bootsw

END LIBRARY
