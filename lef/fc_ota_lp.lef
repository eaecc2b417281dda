# fc_ota_lp abstract, written by lerk-sizer (lerk_sizer/lef.py) from the drawn GDS
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO fc_ota_lp
  CLASS BLOCK ;
  FOREIGN fc_ota_lp 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 308.540 BY 259.500 ;
  SYMMETRY X Y ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 108.000 0.000 111.000 0.800 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 104.400 0.000 107.400 0.800 ;
    END
  END vss
  PIN inp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 103.200 0.000 103.800 0.800 ;
    END
  END inp
  PIN inn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 102.000 0.000 102.600 0.800 ;
    END
  END inn
  PIN outp
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 100.800 0.000 101.400 0.800 ;
    END
  END outp
  PIN outn
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 99.600 0.000 100.200 0.800 ;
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
  PIN ibias
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 98.400 0.000 99.000 0.800 ;
    END
  END ibias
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
      RECT 11.120 25.100 307.440 258.400 ;
    LAYER Metal2 ;
      RECT 11.120 1.500 307.440 257.100 ;
    LAYER Metal3 ;
      RECT 21.440 0.000 305.940 257.100 ;
    LAYER Metal4 ;
      RECT 21.440 25.200 305.940 255.900 ;
    LAYER Metal5 ;
      RECT 0.000 23.600 305.940 255.900 ;
    LAYER TopMetal1 ;
      RECT 0.000 24.430 155.170 109.600 ;
  END
END fc_ota_lp

END LIBRARY
