VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO triode_tile_mirrored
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
        RECT 16.695 2.255 16.955 2.575 ;
    END
  END d1
  PIN g1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 30.975 2.255 31.235 2.575 ;
    END
  END g1
  PIN s1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 30.975 0.695 31.235 1.015 ;
    END
  END s1
  PIN d2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 15.015 3.965 15.275 4.285 ;
    END
  END d2
  PIN g2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.735 3.965 0.995 4.285 ;
    END
  END g2
  PIN s2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.735 5.525 0.995 5.845 ;
    END
  END s2
  PIN d3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 16.695 3.965 16.955 4.285 ;
    END
  END d3
  PIN g3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 30.975 3.965 31.235 4.285 ;
    END
  END g3
  PIN s3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 30.975 5.525 31.235 5.845 ;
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
        RECT 0.000 0.000 31.970 0.275 ;
        RECT 0.000 0.275 0.315 1.435 ;
        RECT 1.415 0.275 30.555 1.435 ;
        RECT 31.655 0.275 31.970 6.540 ;
        RECT 0.000 1.435 31.655 1.835 ;
        RECT 0.000 1.835 0.315 2.995 ;
        RECT 1.415 1.835 14.595 2.995 ;
        RECT 15.695 1.835 16.275 2.995 ;
        RECT 17.375 1.835 30.555 2.995 ;
        RECT 0.000 2.995 31.655 3.545 ;
        RECT 0.000 3.545 0.315 4.705 ;
        RECT 1.415 3.545 14.595 4.705 ;
        RECT 15.695 3.545 16.275 4.705 ;
        RECT 17.375 3.545 30.555 4.705 ;
        RECT 0.000 4.705 31.655 5.105 ;
        RECT 0.000 5.105 0.315 6.265 ;
        RECT 1.415 5.105 30.555 6.265 ;
        RECT 0.000 6.265 31.655 6.540 ;
  END
END triode_tile_mirrored

END LIBRARY
