# sc_cmfb abstract, written by lerk-sizer (lerk_sizer/lef.py) from the drawn GDS
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO sc_cmfb
  CLASS BLOCK ;
  FOREIGN sc_cmfb 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 98.160 BY 99.080 ;
  SYMMETRY X Y ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 53.830 0.000 54.330 0.800 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 43.830 0.000 44.330 0.800 ;
    END
  END vss
  PIN outp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 39.830 0.000 40.330 0.800 ;
    END
  END outp
  PIN outn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 57.830 0.000 58.330 0.800 ;
    END
  END outn
  PIN vcm
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 46.830 0.000 47.330 0.800 ;
    END
  END vcm
  PIN vrep
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 50.830 0.000 51.330 0.800 ;
    END
  END vrep
  PIN cmc
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 48.830 0.000 49.330 0.800 ;
    END
  END cmc
  PIN phi1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 44.830 0.000 45.330 0.800 ;
    END
  END phi1
  PIN phi1b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 52.830 0.000 53.330 0.800 ;
    END
  END phi1b
  PIN phi2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 45.830 0.000 46.330 0.800 ;
    END
  END phi2
  PIN phi2b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 51.830 0.000 52.330 0.800 ;
    END
  END phi2b
  OBS
    LAYER Metal1 ;
      RECT 24.200 1.500 73.960 34.600 ;
    LAYER Metal2 ;
      RECT 24.200 2.600 73.960 33.500 ;
    LAYER Metal3 ;
      RECT 34.520 0.000 63.640 80.820 ;
    LAYER Metal4 ;
      RECT 34.520 9.500 63.640 80.820 ;
    LAYER Metal5 ;
      RECT 0.000 7.500 98.160 99.080 ;
    LAYER TopMetal1 ;
      RECT 0.000 7.500 98.160 99.080 ;
  END
END sc_cmfb

END LIBRARY
