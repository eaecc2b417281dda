# fc_ota abstract, written by lerk-sizer (lerk_sizer/lef.py) from the drawn GDS
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO fc_ota
  CLASS BLOCK ;
  FOREIGN fc_ota 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 309.180 BY 412.100 ;
  SYMMETRY X Y ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 115.860 0.000 118.860 0.800 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 112.260 0.000 115.260 0.800 ;
    END
  END vss
  PIN inp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 111.060 0.000 111.660 0.800 ;
    END
  END inp
  PIN inn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 109.860 0.000 110.460 0.800 ;
    END
  END inn
  PIN outp
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 108.660 0.000 109.260 0.800 ;
    END
  END outp
  PIN outn
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 107.460 0.000 108.060 0.800 ;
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
  PIN ibias
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 106.260 0.000 106.860 0.800 ;
    END
  END ibias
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
      RECT 15.050 25.100 308.080 411.000 ;
    LAYER Metal2 ;
      RECT 15.050 1.500 308.080 409.700 ;
    LAYER Metal3 ;
      RECT 30.680 0.000 306.580 409.700 ;
    LAYER Metal4 ;
      RECT 30.680 25.200 306.580 408.500 ;
    LAYER Metal5 ;
      RECT 0.000 23.600 306.580 408.500 ;
    LAYER TopMetal1 ;
      RECT 0.000 24.600 164.460 140.570 ;
  END
END fc_ota

END LIBRARY
