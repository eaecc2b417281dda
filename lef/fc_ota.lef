# fc_ota abstract, written by lerk-sizer (lerk_sizer/lef.py) from the drawn GDS
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO fc_ota
  CLASS BLOCK ;
  FOREIGN fc_ota 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 421.160 BY 384.700 ;
  SYMMETRY X Y ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 134.160 0.000 137.160 0.800 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 130.560 0.000 133.560 0.800 ;
    END
  END vss
  PIN inp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 129.360 0.000 129.960 0.800 ;
    END
  END inp
  PIN inn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 128.160 0.000 128.760 0.800 ;
    END
  END inn
  PIN outp
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 126.960 0.000 127.560 0.800 ;
    END
  END outp
  PIN outn
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 125.760 0.000 126.360 0.800 ;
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
  PIN ibias
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 124.560 0.000 125.160 0.800 ;
    END
  END ibias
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
      RECT 24.200 25.100 420.060 383.600 ;
    LAYER Metal2 ;
      RECT 24.200 1.500 420.060 382.300 ;
    LAYER Metal3 ;
      RECT 34.520 0.000 418.560 382.300 ;
    LAYER Metal4 ;
      RECT 34.520 25.200 418.560 381.100 ;
    LAYER Metal5 ;
      RECT 0.000 23.600 418.560 381.100 ;
    LAYER TopMetal1 ;
      RECT 0.000 24.430 181.330 122.680 ;
  END
END fc_ota

END LIBRARY
