VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO triode_tile_bare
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
        RECT 29.870 2.245 30.130 2.565 ;
    END
  END d1
  PIN g1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 15.590 2.245 15.850 2.565 ;
    END
  END g1
  PIN s1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 15.590 0.685 15.850 1.005 ;
    END
  END s1
  PIN d2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 15.005 4.395 15.265 4.715 ;
    END
  END d2
  PIN g2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.725 4.395 0.985 4.715 ;
    END
  END g2
  PIN s2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.725 2.835 0.985 3.155 ;
    END
  END s2
  PIN d3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 29.870 4.395 30.130 4.715 ;
    END
  END d3
  PIN g3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 15.590 4.395 15.850 4.715 ;
    END
  END g3
  PIN s3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 15.590 2.835 15.850 3.155 ;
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
        RECT 0.000 0.000 0.305 5.400 ;
        RECT 0.305 0.000 1.405 0.265 ;
        RECT 1.405 0.000 14.585 5.135 ;
        RECT 14.585 0.000 15.170 1.425 ;
        RECT 15.170 0.000 16.270 0.265 ;
        RECT 16.270 0.000 29.450 5.135 ;
        RECT 29.450 0.000 30.550 1.825 ;
        RECT 30.550 0.000 30.830 5.400 ;
        RECT 0.305 1.425 1.405 1.825 ;
        RECT 14.585 1.425 16.270 1.825 ;
        RECT 14.585 2.985 15.170 3.975 ;
        RECT 29.450 2.985 30.550 3.975 ;
        RECT 0.305 3.575 1.405 3.975 ;
        RECT 15.170 3.575 16.270 3.975 ;
        RECT 0.305 5.135 30.550 5.400 ;
  END
END triode_tile_bare

END LIBRARY
