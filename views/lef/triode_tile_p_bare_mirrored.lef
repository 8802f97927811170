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
        RECT 0.180 0.180 30.920 0.470 ;
        RECT 0.180 0.470 0.470 5.290 ;
        RECT 30.630 0.470 30.920 5.290 ;
        RECT 0.860 1.420 1.030 1.750 ;
        RECT 15.140 1.420 15.310 1.750 ;
        RECT 15.790 1.420 15.960 1.750 ;
        RECT 30.070 1.420 30.240 1.750 ;
        RECT 0.780 2.070 15.085 2.240 ;
        RECT 16.015 2.070 30.320 2.240 ;
        RECT 0.780 3.520 15.085 3.690 ;
        RECT 16.015 3.520 30.320 3.690 ;
        RECT 0.860 4.010 1.030 4.340 ;
        RECT 15.140 4.010 15.310 4.340 ;
        RECT 15.790 4.010 15.960 4.340 ;
        RECT 30.070 4.010 30.240 4.340 ;
        RECT 0.180 5.290 30.920 5.580 ;
      LAYER met1 ;
        RECT 0.180 0.470 0.470 5.290 ;
        RECT 30.630 0.470 30.920 5.290 ;
        RECT 0.800 0.775 1.090 1.700 ;
        RECT 30.010 0.775 30.300 1.700 ;
        RECT 15.080 1.470 15.370 2.700 ;
        RECT 15.730 1.470 16.020 2.700 ;
        RECT 0.800 2.040 1.090 2.700 ;
        RECT 30.010 2.040 30.300 2.700 ;
        RECT 0.800 3.060 1.090 3.720 ;
        RECT 15.080 3.060 15.370 4.290 ;
        RECT 15.730 3.060 16.020 4.290 ;
        RECT 30.010 3.060 30.300 3.720 ;
        RECT 0.800 4.060 1.090 4.985 ;
        RECT 30.010 4.060 30.300 4.985 ;
        RECT 0.180 5.290 30.920 5.580 ;
  END
END triode_tile_p_bare_mirrored

END LIBRARY
