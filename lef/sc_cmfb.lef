# sc_cmfb abstract, written by lerk-sizer (lerk_sizer/lef.py) from the drawn GDS
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO sc_cmfb
  CLASS BLOCK ;
  FOREIGN sc_cmfb 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 102.060 BY 101.030 ;
  SYMMETRY X Y ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 55.780 0.000 56.280 0.800 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 45.780 0.000 46.280 0.800 ;
    END
  END vss
  PIN outp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 41.780 0.000 42.280 0.800 ;
    END
  END outp
  PIN outn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 59.780 0.000 60.280 0.800 ;
    END
  END outn
  PIN vcm
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 48.780 0.000 49.280 0.800 ;
    END
  END vcm
  PIN vrep
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 52.780 0.000 53.280 0.800 ;
    END
  END vrep
  PIN cmc
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 50.780 0.000 51.280 0.800 ;
    END
  END cmc
  PIN phi1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 46.780 0.000 47.280 0.800 ;
    END
  END phi1
  PIN phi1b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 54.780 0.000 55.280 0.800 ;
    END
  END phi1b
  PIN phi2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 47.780 0.000 48.280 0.800 ;
    END
  END phi2
  PIN phi2b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 53.780 0.000 54.280 0.800 ;
    END
  END phi2b
  OBS
    LAYER Metal1 ;
      RECT 26.150 1.500 75.910 34.600 ;
    LAYER Metal2 ;
      RECT 26.150 2.600 75.910 33.500 ;
    LAYER Metal3 ;
      RECT 36.470 0.000 65.590 82.120 ;
    LAYER Metal4 ;
      RECT 36.470 9.500 65.590 82.120 ;
    LAYER Metal5 ;
      RECT 0.000 7.500 102.060 101.030 ;
    LAYER TopMetal1 ;
      RECT 0.000 7.500 102.060 101.030 ;
  END
END sc_cmfb

END LIBRARY
