VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO triode_tile_bare_mirrored
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 30.830 BY 5.400 ;
  PIN d0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 15.005 2.245 15.265 2.565 ;
    END
  END d0
  PIN g0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.725 2.245 0.985 2.565 ;
    END
  END g0
  PIN s0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.725 0.685 0.985 1.005 ;
    END
  END s0
  PIN d1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 15.565 2.245 15.825 2.565 ;
    END
  END d1
  PIN g1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 29.845 2.245 30.105 2.565 ;
    END
  END g1
  PIN s1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 29.845 0.685 30.105 1.005 ;
    END
  END s1
  PIN d2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 15.005 2.835 15.265 3.155 ;
    END
  END d2
  PIN g2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.725 2.835 0.985 3.155 ;
    END
  END g2
  PIN s2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.725 4.395 0.985 4.715 ;
    END
  END s2
  PIN d3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 15.565 2.835 15.825 3.155 ;
    END
  END d3
  PIN g3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 29.845 2.835 30.105 3.155 ;
    END
  END g3
  PIN s3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 29.845 4.395 30.105 4.715 ;
    END
  END s3
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 30.705 0.415 ;
    END
  END b
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 30.830 5.400 ;
      LAYER met1 ;
        RECT 0.125 0.415 0.415 0.685 ;
        RECT 30.415 0.415 30.705 0.685 ;
        RECT 0.000 0.685 30.830 5.400 ;
      LAYER met2 ;
        RECT 0.000 0.000 30.830 0.265 ;
        RECT 0.000 0.265 0.305 1.425 ;
        RECT 1.405 0.265 29.425 1.425 ;
        RECT 30.525 0.265 30.830 5.400 ;
        RECT 0.000 1.425 30.525 1.825 ;
        RECT 0.000 1.825 0.305 3.575 ;
        RECT 1.405 1.825 14.585 3.575 ;
        RECT 16.245 1.825 29.425 3.575 ;
        RECT 0.000 3.575 30.525 3.975 ;
        RECT 0.000 3.975 0.305 5.135 ;
        RECT 1.405 3.975 29.425 5.135 ;
        RECT 0.000 5.135 30.525 5.400 ;
  END
END triode_tile_bare_mirrored

END LIBRARY
