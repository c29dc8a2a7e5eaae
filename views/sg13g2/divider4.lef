VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO divider4
  CLASS BLOCK ;
  FOREIGN divider4 0 0 ;
  ORIGIN 0 0 ;
  SIZE 75.940 BY 43.450 ;
  SYMMETRY X Y ;
  PIN CK2X
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal3 ;
        RECT 62.890 0.000 63.170 0.700 ;
    END
  END CK2X
  PIN RSTN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 59.590 0.000 59.870 0.700 ;
    END
  END RSTN
  PIN P0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 15.590 42.750 15.870 43.450 ;
    END
  END P0
  PIN P1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 33.740 42.750 34.020 43.450 ;
    END
  END P1
  PIN P2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 51.890 42.750 52.170 43.450 ;
    END
  END P2
  PIN P3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 70.040 42.750 70.320 43.450 ;
    END
  END P3
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 41.330 75.910 42.330 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 1.650 75.910 2.650 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 75.940 1.650 ;
      RECT 0.000 2.650 75.940 41.330 ;
      RECT 0.000 42.330 75.940 43.450 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 75.940 43.450 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 59.590 0.700 ;
      RECT 59.870 0.000 62.890 0.700 ;
      RECT 63.170 0.000 70.320 42.750 ;
      RECT 70.320 0.000 75.940 43.450 ;
      RECT 0.000 0.700 63.170 42.750 ;
      RECT 0.000 42.750 15.590 43.450 ;
      RECT 15.870 42.750 33.740 43.450 ;
      RECT 34.020 42.750 51.890 43.450 ;
      RECT 52.170 42.750 70.040 43.450 ;
    LAYER Metal4 ;
      RECT 0.000 0.000 75.940 43.450 ;
    LAYER Metal5 ;
      RECT 0.000 0.000 75.940 43.450 ;
  END
END divider4

END LIBRARY
