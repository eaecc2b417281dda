# fc_pair abstract, written by lerk-sizer (lerk_sizer/lef.py) from the drawn GDS
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO fc_pair
  CLASS BLOCK ;
  FOREIGN fc_pair 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 80.140 BY 21.100 ;
  SYMMETRY X Y ;
  PIN inp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 9.650 0.800 10.050 ;
    END
  END inp
  PIN inn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 10.350 0.800 10.750 ;
    END
  END inn
  PIN dp
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 75.040 20.300 75.640 21.100 ;
    END
  END dp
  PIN dn
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 76.140 20.300 76.740 21.100 ;
    END
  END dn
  PIN tail
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.100 20.300 4.700 21.100 ;
    END
  END tail
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 39.420 0.400 41.420 0.900 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 1.100 0.400 79.740 20.000 ;
    LAYER Metal2 ;
      RECT 0.000 4.285 77.840 16.115 ;
    LAYER Metal3 ;
      RECT 4.100 4.285 76.740 21.100 ;
  END
END fc_pair

END LIBRARY
