VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO triode_tile_p_bare_mirrored
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 31.100 BY 5.760 ;
  PIN d0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 15.095 2.380 15.355 2.700 ;
    END
  END d0
  PIN g0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.815 2.380 1.075 2.700 ;
    END
  END g0
  PIN s0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.815 0.775 1.075 1.095 ;
    END
  END s0
  PIN d1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 15.745 2.380 16.005 2.700 ;
    END
  END d1
  PIN g1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 30.025 2.380 30.285 2.700 ;
    END
  END g1
  PIN s1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 30.025 0.775 30.285 1.095 ;
    END
  END s1
  PIN d2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 15.095 3.060 15.355 3.380 ;
    END
  END d2
  PIN g2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.815 3.060 1.075 3.380 ;
    END
  END g2
  PIN s2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.815 4.665 1.075 4.985 ;
    END
  END s2
  PIN d3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 15.745 3.060 16.005 3.380 ;
    END
  END d3
  PIN g3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 30.025 3.060 30.285 3.380 ;
    END
  END g3
  PIN s3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 30.025 4.665 30.285 4.985 ;
    END
  END s3
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 30.920 0.470 ;
    END
  END b
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 31.100 5.760 ;
      LAYER met1 ;
        RECT 0.180 0.470 0.470 0.775 ;
        RECT 30.630 0.470 30.920 0.775 ;
        RECT 0.000 0.775 31.100 5.760 ;
      LAYER met2 ;
        RECT 0.000 0.000 31.100 0.355 ;
        RECT 0.000 0.355 0.395 1.515 ;
        RECT 1.495 0.355 29.605 1.515 ;
        RECT 30.705 0.355 31.100 5.760 ;
        RECT 0.000 1.515 30.705 1.960 ;
        RECT 0.000 1.960 0.395 3.800 ;
        RECT 1.495 1.960 14.675 3.800 ;
        RECT 16.425 1.960 29.605 3.800 ;
        RECT 0.000 3.800 30.705 4.245 ;
        RECT 0.000 4.245 0.395 5.405 ;
        RECT 1.495 4.245 29.605 5.405 ;
        RECT 0.000 5.405 30.705 5.760 ;
  END
END triode_tile_p_bare_mirrored

END LIBRARY
