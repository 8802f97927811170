VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO matched_pair_max
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 1342.350 BY 31.170 ;
  PIN d1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 21.725 16.680 1320.625 17.010 ;
    END
  END d1
  PIN d2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 21.725 14.160 1320.625 14.490 ;
    END
  END d2
  PIN g1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 21.725 16.050 1320.625 16.380 ;
    END
  END g1
  PIN g2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 21.725 14.790 1320.625 15.120 ;
    END
  END g2
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 21.725 15.420 1320.625 15.750 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 1342.170 0.470 ;
    END
  END b
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 1342.350 31.170 ;
      LAYER met1 ;
        RECT 0.180 0.470 0.470 0.775 ;
        RECT 1341.880 0.470 1342.170 0.775 ;
        RECT 0.000 0.775 1342.350 31.170 ;
      LAYER met2 ;
        RECT 0.000 0.000 1342.350 31.170 ;
      LAYER met3 ;
        RECT 0.000 0.000 1342.350 13.460 ;
        RECT 0.000 13.460 21.025 17.710 ;
        RECT 1321.325 13.460 1342.350 31.170 ;
        RECT 0.000 17.710 1321.325 31.170 ;
  END
END matched_pair_max

END LIBRARY
