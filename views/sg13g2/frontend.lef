VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO frontend
  CLASS BLOCK ;
  FOREIGN frontend 0 0 ;
  ORIGIN 0 0 ;
  SIZE 749.000 BY 339.720 ;
  SYMMETRY X Y ;
  PIN RF
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER TopMetal1 ;
        RECT 374.380 165.860 382.380 173.860 ;
    END
  END RF
  PIN BBI_P
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 191.260 1.000 193.260 ;
    END
  END BBI_P
  PIN BBQ_P
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 186.780 1.000 188.780 ;
    END
  END BBQ_P
  PIN BBI_N
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 182.300 1.000 184.300 ;
    END
  END BBI_N
  PIN BBQ_N
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 177.820 1.000 179.820 ;
    END
  END BBQ_N
  PIN CK2X
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 195.740 1.000 197.740 ;
    END
  END CK2X
  PIN RSTN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 150.940 1.000 152.940 ;
    END
  END RSTN
  PIN TRIM0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 173.340 1.000 175.340 ;
    END
  END TRIM0
  PIN TRIM1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 168.860 1.000 170.860 ;
    END
  END TRIM1
  PIN TRIM2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 164.380 1.000 166.380 ;
    END
  END TRIM2
  PIN TRIM3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 159.900 1.000 161.900 ;
    END
  END TRIM3
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER TopMetal1 ;
        RECT 1.000 0.000 9.000 339.720 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 11.000 101.500 15.000 238.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 749.000 101.500 ;
      RECT 0.000 101.500 11.000 238.220 ;
      RECT 15.000 101.500 749.000 238.220 ;
      RECT 0.000 238.220 749.000 339.720 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 749.000 339.720 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 749.000 339.720 ;
    LAYER Metal4 ;
      RECT 0.000 0.000 749.000 150.940 ;
      RECT 1.000 150.940 749.000 197.740 ;
      RECT 0.000 152.940 1.000 159.900 ;
      RECT 0.000 161.900 1.000 164.380 ;
      RECT 0.000 166.380 1.000 168.860 ;
      RECT 0.000 170.860 1.000 173.340 ;
      RECT 0.000 175.340 1.000 177.820 ;
      RECT 0.000 179.820 1.000 182.300 ;
      RECT 0.000 184.300 1.000 186.780 ;
      RECT 0.000 188.780 1.000 191.260 ;
      RECT 0.000 193.260 1.000 195.740 ;
      RECT 0.000 197.740 749.000 339.720 ;
    LAYER Metal5 ;
      RECT 0.000 0.000 749.000 339.720 ;
    LAYER TopMetal1 ;
      RECT 0.000 0.000 1.000 339.720 ;
      RECT 9.000 0.000 749.000 165.860 ;
      RECT 9.000 165.860 374.380 173.860 ;
      RECT 382.380 165.860 749.000 339.720 ;
      RECT 9.000 173.860 382.380 339.720 ;
  END
END frontend

END LIBRARY
