# sc_cmfb_lp abstract, written by lerk-sizer (lerk_sizer/lef.py) from the drawn GDS
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO sc_cmfb_lp
  CLASS BLOCK ;
  FOREIGN sc_cmfb_lp 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 71.100 BY 85.550 ;
  SYMMETRY X Y ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 40.300 0.000 40.800 0.800 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 30.300 0.000 30.800 0.800 ;
    END
  END vss
  PIN outp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 26.300 0.000 26.800 0.800 ;
    END
  END outp
  PIN outn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 44.300 0.000 44.800 0.800 ;
    END
  END outn
  PIN vcm
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 33.300 0.000 33.800 0.800 ;
    END
  END vcm
  PIN vrep
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 37.300 0.000 37.800 0.800 ;
    END
  END vrep
  PIN cmc
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 35.300 0.000 35.800 0.800 ;
    END
  END cmc
  PIN phi1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 31.300 0.000 31.800 0.800 ;
    END
  END phi1
  PIN phi1b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 39.300 0.000 39.800 0.800 ;
    END
  END phi1b
  PIN phi2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 32.300 0.000 32.800 0.800 ;
    END
  END phi2
  PIN phi2b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 38.300 0.000 38.800 0.800 ;
    END
  END phi2b
  OBS
    LAYER Metal1 ;
      RECT 10.670 1.500 60.430 34.600 ;
    LAYER Metal2 ;
      RECT 10.670 2.600 60.430 33.500 ;
    LAYER Metal3 ;
      RECT 20.990 0.000 50.110 71.800 ;
    LAYER Metal4 ;
      RECT 20.990 9.500 50.110 71.800 ;
    LAYER Metal5 ;
      RECT 0.000 7.500 71.100 85.550 ;
    LAYER TopMetal1 ;
      RECT 0.000 7.500 71.100 85.550 ;
  END
END sc_cmfb_lp

END LIBRARY
