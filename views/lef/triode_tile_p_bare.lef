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
        RECT 0.180 0.180 30.920 0.470 ;
        RECT 0.180 0.470 0.470 5.290 ;
        RECT 30.630 0.470 30.920 5.290 ;
        RECT 0.860 1.420 1.030 1.750 ;
        RECT 15.140 1.420 15.310 1.750 ;
        RECT 15.815 1.420 15.985 1.750 ;
        RECT 30.095 1.420 30.265 1.750 ;
        RECT 0.780 2.070 15.085 2.240 ;
        RECT 15.735 2.070 30.040 2.240 ;
        RECT 0.860 3.705 1.030 4.035 ;
        RECT 15.140 3.705 15.310 4.035 ;
        RECT 15.815 3.705 15.985 4.035 ;
        RECT 30.095 3.705 30.265 4.035 ;
        RECT 0.780 4.355 15.085 4.525 ;
        RECT 15.735 4.355 30.040 4.525 ;
        RECT 0.180 5.290 30.920 5.580 ;
      LAYER met1 ;
        RECT 0.180 0.470 0.470 5.290 ;
        RECT 30.630 0.470 30.920 5.290 ;
        RECT 0.800 0.775 1.090 1.700 ;
        RECT 15.755 0.775 16.045 1.700 ;
        RECT 15.080 1.470 15.370 2.700 ;
        RECT 30.035 1.470 30.325 2.700 ;
        RECT 0.800 2.040 1.090 2.700 ;
        RECT 15.755 2.040 16.045 2.700 ;
        RECT 0.800 3.060 1.090 3.985 ;
        RECT 15.755 3.060 16.045 3.985 ;
        RECT 15.080 3.755 15.370 4.985 ;
        RECT 30.035 3.755 30.325 4.985 ;
        RECT 0.800 4.325 1.090 4.985 ;
        RECT 15.755 4.325 16.045 4.985 ;
        RECT 0.180 5.290 30.920 5.580 ;
  END
END triode_tile_p_bare

END LIBRARY
