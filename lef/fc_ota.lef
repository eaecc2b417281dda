# fc_ota abstract, written by lerk-sizer (lerk_sizer/lef.py) from the drawn GDS
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO fc_ota
  CLASS BLOCK ;
  FOREIGN fc_ota 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 332.940 BY 410.500 ;
  SYMMETRY X Y ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 139.620 0.000 142.620 0.800 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 136.020 0.000 139.020 0.800 ;
    END
  END vss
  PIN inp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 134.820 0.000 135.420 0.800 ;
    END
  END inp
  PIN inn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 133.620 0.000 134.220 0.800 ;
    END
  END inn
  PIN outp
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 132.420 0.000 133.020 0.800 ;
    END
  END outp
  PIN outn
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 131.220 0.000 131.820 0.800 ;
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
  PIN ibias
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 130.020 0.000 130.620 0.800 ;
    END
  END ibias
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
      RECT 26.930 25.100 331.840 409.400 ;
    LAYER Metal2 ;
      RECT 26.930 1.500 331.840 408.100 ;
    LAYER Metal3 ;
      RECT 37.250 0.000 330.340 408.100 ;
    LAYER Metal4 ;
      RECT 37.250 25.200 330.340 406.900 ;
    LAYER Metal5 ;
      RECT 0.000 23.600 330.340 406.900 ;
    LAYER TopMetal1 ;
      RECT 0.000 24.430 186.790 125.410 ;
  END
END fc_ota

END LIBRARY
