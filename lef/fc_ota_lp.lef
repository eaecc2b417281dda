# fc_ota_lp abstract, written by lerk-sizer (lerk_sizer/lef.py) from the drawn GDS
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO fc_ota_lp
  CLASS BLOCK ;
  FOREIGN fc_ota_lp 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 307.640 BY 259.500 ;
  SYMMETRY X Y ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 107.100 0.000 110.100 0.800 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 103.500 0.000 106.500 0.800 ;
    END
  END vss
  PIN inp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 102.300 0.000 102.900 0.800 ;
    END
  END inp
  PIN inn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 101.100 0.000 101.700 0.800 ;
    END
  END inn
  PIN outp
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 99.900 0.000 100.500 0.800 ;
    END
  END outp
  PIN outn
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 98.700 0.000 99.300 0.800 ;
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
  PIN ibias
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 97.500 0.000 98.100 0.800 ;
    END
  END ibias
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
      RECT 10.670 25.100 306.540 258.400 ;
    LAYER Metal2 ;
      RECT 10.670 1.500 306.540 257.100 ;
    LAYER Metal3 ;
      RECT 20.990 0.000 305.040 257.100 ;
    LAYER Metal4 ;
      RECT 20.990 25.200 305.040 255.900 ;
    LAYER Metal5 ;
      RECT 0.000 23.600 305.040 255.900 ;
    LAYER TopMetal1 ;
      RECT 0.000 24.430 154.270 109.150 ;
  END
END fc_ota_lp

END LIBRARY
