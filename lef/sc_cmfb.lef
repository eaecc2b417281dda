# sc_cmfb abstract, written by lerk-sizer (lerk_sizer/lef.py) from the drawn GDS
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO sc_cmfb
  CLASS BLOCK ;
  FOREIGN sc_cmfb 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 103.620 BY 101.810 ;
  SYMMETRY X Y ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 56.560 0.000 57.060 0.800 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 46.560 0.000 47.060 0.800 ;
    END
  END vss
  PIN outp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 42.560 0.000 43.060 0.800 ;
    END
  END outp
  PIN outn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 60.560 0.000 61.060 0.800 ;
    END
  END outn
  PIN vcm
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 49.560 0.000 50.060 0.800 ;
    END
  END vcm
  PIN vrep
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 53.560 0.000 54.060 0.800 ;
    END
  END vrep
  PIN cmc
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 51.560 0.000 52.060 0.800 ;
    END
  END cmc
  PIN phi1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 47.560 0.000 48.060 0.800 ;
    END
  END phi1
  PIN phi1b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.560 0.000 56.060 0.800 ;
    END
  END phi1b
  PIN phi2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 48.560 0.000 49.060 0.800 ;
    END
  END phi2
  PIN phi2b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 54.560 0.000 55.060 0.800 ;
    END
  END phi2b
  OBS
    LAYER Metal1 ;
      RECT 26.930 1.500 76.690 34.600 ;
    LAYER Metal2 ;
      RECT 26.930 2.600 76.690 33.500 ;
    LAYER Metal3 ;
      RECT 37.250 0.000 66.370 82.640 ;
    LAYER Metal4 ;
      RECT 37.250 9.500 66.370 82.640 ;
    LAYER Metal5 ;
      RECT 0.000 7.500 103.620 101.810 ;
    LAYER TopMetal1 ;
      RECT 0.000 7.500 103.620 101.810 ;
  END
END sc_cmfb

END LIBRARY
