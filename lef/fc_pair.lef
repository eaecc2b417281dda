# fc_pair abstract, written by lerk-sizer (lerk_sizer/lef.py) from the drawn GDS
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO fc_pair
  CLASS BLOCK ;
  FOREIGN fc_pair 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 86.780 BY 21.100 ;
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
        RECT 81.680 20.300 82.280 21.100 ;
    END
  END dp
  PIN dn
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 82.780 20.300 83.380 21.100 ;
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
        RECT 42.740 0.400 44.740 0.900 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 1.100 0.400 86.380 20.000 ;
    LAYER Metal2 ;
      RECT 0.000 4.285 84.480 16.115 ;
    LAYER Metal3 ;
      RECT 4.100 4.285 83.380 21.100 ;
  END
END fc_pair

END LIBRARY
