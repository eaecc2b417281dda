# sc_cmfb abstract, written by lerk-sizer (lerk_sizer/lef.py) from the drawn GDS
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO sc_cmfb
  CLASS BLOCK ;
  FOREIGN sc_cmfb 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 79.860 BY 116.970 ;
  SYMMETRY X Y ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 44.680 0.000 45.180 0.800 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 34.680 0.000 35.180 0.800 ;
    END
  END vss
  PIN outp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 30.680 0.000 31.180 0.800 ;
    END
  END outp
  PIN outn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 48.680 0.000 49.180 0.800 ;
    END
  END outn
  PIN vcm
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 37.680 0.000 38.180 0.800 ;
    END
  END vcm
  PIN vrep
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 41.680 0.000 42.180 0.800 ;
    END
  END vrep
  PIN cmc
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 39.680 0.000 40.180 0.800 ;
    END
  END cmc
  PIN phi1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 35.680 0.000 36.180 0.800 ;
    END
  END phi1
  PIN phi1b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 43.680 0.000 44.180 0.800 ;
    END
  END phi1b
  PIN phi2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 36.680 0.000 37.180 0.800 ;
    END
  END phi2
  PIN phi2b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 42.680 0.000 43.180 0.800 ;
    END
  END phi2b
  OBS
    LAYER Metal1 ;
      RECT 15.050 1.500 64.810 32.600 ;
    LAYER Metal2 ;
      RECT 15.050 2.600 64.810 31.500 ;
    LAYER Metal3 ;
      RECT 30.680 0.000 49.180 101.760 ;
    LAYER Metal4 ;
      RECT 30.680 39.500 49.180 101.760 ;
    LAYER Metal5 ;
      RECT 0.000 36.900 79.860 116.970 ;
    LAYER TopMetal1 ;
      RECT 0.000 36.900 79.860 116.970 ;
  END
END sc_cmfb

END LIBRARY
