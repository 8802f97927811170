VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO triode_tile_p_bare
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
        RECT 30.050 2.380 30.310 2.700 ;
    END
  END d1
  PIN g1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 15.770 2.380 16.030 2.700 ;
    END
  END g1
  PIN s1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 15.770 0.775 16.030 1.095 ;
    END
  END s1
  PIN d2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 15.095 4.665 15.355 4.985 ;
    END
  END d2
  PIN g2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.815 4.665 1.075 4.985 ;
    END
  END g2
  PIN s2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.815 3.060 1.075 3.380 ;
    END
  END s2
  PIN d3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 30.050 4.665 30.310 4.985 ;
    END
  END d3
  PIN g3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 15.770 4.665 16.030 4.985 ;
    END
  END g3
  PIN s3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 15.770 3.060 16.030 3.380 ;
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
        RECT 0.000 0.000 0.395 5.760 ;
        RECT 0.395 0.000 1.495 0.355 ;
        RECT 1.495 0.000 14.675 5.405 ;
        RECT 14.675 0.000 15.350 1.515 ;
        RECT 15.350 0.000 16.450 0.355 ;
        RECT 16.450 0.000 29.630 5.405 ;
        RECT 29.630 0.000 30.730 1.960 ;
        RECT 30.730 0.000 31.100 5.760 ;
        RECT 0.395 1.515 1.495 1.960 ;
        RECT 14.675 1.515 16.450 1.960 ;
        RECT 14.675 3.120 15.350 4.245 ;
        RECT 29.630 3.120 30.730 4.245 ;
        RECT 0.395 3.800 1.495 4.245 ;
        RECT 15.350 3.800 16.450 4.245 ;
        RECT 0.395 5.405 30.730 5.760 ;
  END
END triode_tile_p_bare

END LIBRARY
