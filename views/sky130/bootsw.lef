VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bootsw
  CLASS BLOCK ;
  FOREIGN bootsw 0 0 ;
  ORIGIN 0 0 ;
  SIZE 78.045 BY 115.620 ;
  SYMMETRY X Y ;
  PIN RF
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 77.045 0.125 78.045 15.830 ;
    END
  END RF
  PIN BB
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 40.480 0.000 64.520 1.125 ;
    END
  END BB
  PIN VBBS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 77.045 17.135 78.045 17.735 ;
    END
  END VBBS
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER met2 ;
        RECT 0.000 15.630 1.125 16.230 ;
    END
  END CLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 28.240 32.045 29.240 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 78.045 1.125 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 78.045 115.620 ;
    LAYER met1 ;
      RECT 0.000 1.125 78.045 28.240 ;
      RECT 32.045 28.240 78.045 115.620 ;
      RECT 0.000 29.240 32.045 115.620 ;
    LAYER met2 ;
      RECT 0.000 0.000 40.480 1.125 ;
      RECT 64.520 0.000 78.045 0.125 ;
      RECT 64.520 0.125 77.045 17.735 ;
      RECT 0.000 1.125 64.520 15.630 ;
      RECT 1.125 15.630 64.520 115.620 ;
      RECT 77.045 15.830 78.045 17.135 ;
      RECT 0.000 16.230 1.125 115.620 ;
      RECT 64.520 17.735 78.045 115.620 ;
    LAYER met3 ;
      RECT 0.000 0.000 78.045 115.620 ;
    LAYER met4 ;
      RECT 0.000 0.000 78.045 115.620 ;
    LAYER met5 ;
      RECT 34.070 1.030 66.865 1.495 ;
      RECT 0.125 1.495 66.965 115.620 ;
  END
END bootsw

END LIBRARY
