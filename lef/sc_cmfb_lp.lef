# sc_cmfb_lp abstract, written by lerk-sizer (lerk_sizer/lef.py) from the drawn GDS
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO sc_cmfb_lp
  CLASS BLOCK ;
  FOREIGN sc_cmfb_lp 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 72.000 BY 86.000 ;
  SYMMETRY X Y ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 40.750 0.000 41.250 0.800 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 30.750 0.000 31.250 0.800 ;
    END
  END vss
  PIN outp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 26.750 0.000 27.250 0.800 ;
    END
  END outp
  PIN outn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 44.750 0.000 45.250 0.800 ;
    END
  END outn
  PIN vcm
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 33.750 0.000 34.250 0.800 ;
    END
  END vcm
  PIN vrep
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 37.750 0.000 38.250 0.800 ;
    END
  END vrep
  PIN cmc
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 35.750 0.000 36.250 0.800 ;
    END
  END cmc
  PIN phi1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 31.750 0.000 32.250 0.800 ;
    END
  END phi1
  PIN phi1b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 39.750 0.000 40.250 0.800 ;
    END
  END phi1b
  PIN phi2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 32.750 0.000 33.250 0.800 ;
    END
  END phi2
  PIN phi2b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 38.750 0.000 39.250 0.800 ;
    END
  END phi2b
  OBS
    LAYER Metal1 ;
      RECT 11.120 1.500 60.880 34.600 ;
    LAYER Metal2 ;
      RECT 11.120 2.600 60.880 33.500 ;
    LAYER Metal3 ;
      RECT 21.440 0.000 50.560 72.100 ;
    LAYER Metal4 ;
      RECT 21.440 9.500 50.560 72.100 ;
    LAYER Metal5 ;
      RECT 0.000 7.500 72.000 86.000 ;
    LAYER TopMetal1 ;
      RECT 0.000 7.500 72.000 86.000 ;
  END
END sc_cmfb_lp

END LIBRARY
