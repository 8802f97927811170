VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO triode_tile
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 31.970 BY 6.540 ;
  PIN d0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 15.015 2.255 15.275 2.575 ;
    END
  END d0
  PIN g0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.735 2.255 0.995 2.575 ;
    END
  END g0
  PIN s0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.735 0.695 0.995 1.015 ;
    END
  END s0
  PIN d1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 31.000 2.255 31.260 2.575 ;
    END
  END d1
  PIN g1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 16.720 2.255 16.980 2.575 ;
    END
  END g1
  PIN s1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 16.720 0.695 16.980 1.015 ;
    END
  END s1
  PIN d2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 15.015 5.525 15.275 5.845 ;
    END
  END d2
  PIN g2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.735 5.525 0.995 5.845 ;
    END
  END g2
  PIN s2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.735 3.965 0.995 4.285 ;
    END
  END s2
  PIN d3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 31.000 5.525 31.260 5.845 ;
    END
  END d3
  PIN g3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 16.720 5.525 16.980 5.845 ;
    END
  END g3
  PIN s3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 16.720 3.965 16.980 4.285 ;
    END
  END s3
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.135 0.135 15.850 0.425 ;
    END
  END b
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 31.970 6.540 ;
      LAYER met1 ;
        RECT 16.270 0.000 31.970 6.540 ;
        RECT 15.850 0.135 16.270 6.540 ;
        RECT 0.135 0.425 0.425 0.695 ;
        RECT 15.560 0.425 15.850 6.540 ;
        RECT 0.000 0.695 15.560 6.540 ;
      LAYER met2 ;
        RECT 0.000 0.000 0.315 6.540 ;
        RECT 0.315 0.000 1.415 0.275 ;
        RECT 1.415 0.000 14.595 6.265 ;
        RECT 14.595 0.000 15.695 1.835 ;
        RECT 15.695 0.000 16.300 6.265 ;
        RECT 16.300 0.000 17.400 0.275 ;
        RECT 17.400 0.000 30.580 6.265 ;
        RECT 30.580 0.000 31.680 1.835 ;
        RECT 31.680 0.000 31.970 6.540 ;
        RECT 0.315 1.435 1.415 1.835 ;
        RECT 16.300 1.435 17.400 1.835 ;
        RECT 0.315 2.995 1.415 3.545 ;
        RECT 14.595 2.995 15.695 5.105 ;
        RECT 16.300 2.995 17.400 3.545 ;
        RECT 30.580 2.995 31.680 5.105 ;
        RECT 0.315 4.705 1.415 5.105 ;
        RECT 16.300 4.705 17.400 5.105 ;
        RECT 0.315 6.265 31.680 6.540 ;
  END
END triode_tile

END LIBRARY
