# fc_ota abstract, written by lerk-sizer (lerk_sizer/lef.py) from the drawn GDS
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO fc_ota
  CLASS BLOCK ;
  FOREIGN fc_ota 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 331.380 BY 410.500 ;
  SYMMETRY X Y ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 138.060 0.000 141.060 0.800 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 134.460 0.000 137.460 0.800 ;
    END
  END vss
  PIN inp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 133.260 0.000 133.860 0.800 ;
    END
  END inp
  PIN inn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 132.060 0.000 132.660 0.800 ;
    END
  END inn
  PIN outp
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 130.860 0.000 131.460 0.800 ;
    END
  END outp
  PIN outn
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 129.660 0.000 130.260 0.800 ;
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
  PIN ibias
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 128.460 0.000 129.060 0.800 ;
    END
  END ibias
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
      RECT 26.150 25.100 330.280 409.400 ;
    LAYER Metal2 ;
      RECT 26.150 1.500 330.280 408.100 ;
    LAYER Metal3 ;
      RECT 36.470 0.000 328.780 408.100 ;
    LAYER Metal4 ;
      RECT 36.470 25.200 328.780 406.900 ;
    LAYER Metal5 ;
      RECT 0.000 23.600 328.780 406.900 ;
    LAYER TopMetal1 ;
      RECT 0.000 24.430 185.230 124.630 ;
  END
END fc_ota

END LIBRARY
