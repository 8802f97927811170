VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO matched_pair
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 351.630 BY 29.170 ;
  PIN d1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 9.725 15.680 341.905 16.010 ;
    END
  END d1
  PIN d2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 9.725 13.160 341.905 13.490 ;
    END
  END d2
  PIN g1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 9.725 15.050 341.905 15.380 ;
    END
  END g1
  PIN g2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 9.725 13.790 341.905 14.120 ;
    END
  END g2
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 9.725 14.420 341.905 14.750 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 351.450 0.470 ;
    END
  END b
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 351.630 29.170 ;
      LAYER met1 ;
        RECT 0.180 0.470 0.470 0.775 ;
        RECT 351.160 0.470 351.450 0.775 ;
        RECT 0.000 0.775 351.630 29.170 ;
      LAYER met2 ;
        RECT 0.000 0.000 351.630 29.170 ;
      LAYER met3 ;
        RECT 0.000 0.000 351.630 12.460 ;
        RECT 0.000 12.460 9.025 16.710 ;
        RECT 342.605 12.460 351.630 29.170 ;
        RECT 0.000 16.710 342.605 29.170 ;
  END
END matched_pair

END LIBRARY
