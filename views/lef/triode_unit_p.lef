VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO triode_unit_p
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 16.075 BY 3.405 ;
  PIN d
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 15.060 2.345 15.320 2.665 ;
    END
  END d
  PIN g
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.780 2.345 1.040 2.665 ;
    END
  END g
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.780 0.740 1.040 1.060 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 15.895 0.470 ;
    END
  END b
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 16.075 3.405 ;
      LAYER met1 ;
        RECT 0.180 0.470 0.470 0.740 ;
        RECT 15.605 0.470 15.895 0.740 ;
        RECT 0.000 0.740 16.075 3.405 ;
      LAYER met2 ;
        RECT 0.000 0.000 0.360 3.405 ;
        RECT 0.360 0.000 1.460 0.320 ;
        RECT 1.460 0.000 14.640 3.085 ;
        RECT 14.640 0.000 15.740 1.925 ;
        RECT 15.740 0.000 16.075 3.405 ;
        RECT 0.360 1.480 1.460 1.925 ;
        RECT 0.360 3.085 15.740 3.405 ;
  END
END triode_unit_p

END LIBRARY
