# fc_core abstract, written by lerk-sizer (lerk_sizer/lef.py) from the drawn GDS
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO fc_core
  CLASS BLOCK ;
  FOREIGN fc_core 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 317.000 BY 361.100 ;
  SYMMETRY X Y ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 30.000 0.000 33.000 0.800 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 26.400 0.000 29.400 0.800 ;
    END
  END vss
  PIN inp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 25.200 0.000 25.800 0.800 ;
    END
  END inp
  PIN inn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 24.000 0.000 24.600 0.800 ;
    END
  END inn
  PIN outp
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 22.800 0.000 23.400 0.800 ;
    END
  END outp
  PIN outn
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 21.600 0.000 22.200 0.800 ;
    END
  END outn
  PIN ibias
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 20.400 0.000 21.000 0.800 ;
    END
  END ibias
  PIN cmc
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 19.200 0.000 19.800 0.800 ;
    END
  END cmc
  PIN vrep
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 18.000 0.000 18.600 0.800 ;
    END
  END vrep
  OBS
    LAYER Metal1 ;
      RECT 35.700 41.200 315.900 360.000 ;
    LAYER Metal2 ;
      RECT 0.000 1.600 315.900 358.700 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 314.400 358.700 ;
    LAYER Metal4 ;
      RECT 26.400 1.600 314.400 357.500 ;
    LAYER Metal5 ;
      RECT 26.400 0.000 314.400 357.500 ;
    LAYER TopMetal1 ;
      RECT 37.200 0.830 77.170 37.370 ;
  END
END fc_core

END LIBRARY
