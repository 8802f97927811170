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
        RECT 0.135 0.135 15.850 0.425 ;
        RECT 16.120 0.135 31.835 0.425 ;
        RECT 0.135 0.425 0.425 2.845 ;
        RECT 15.560 0.425 15.850 2.845 ;
        RECT 16.120 0.425 16.410 2.845 ;
        RECT 31.545 0.425 31.835 2.845 ;
        RECT 0.780 1.340 0.950 1.670 ;
        RECT 15.060 1.340 15.230 1.670 ;
        RECT 16.740 1.340 16.910 1.670 ;
        RECT 31.020 1.340 31.190 1.670 ;
        RECT 0.700 1.945 15.005 2.115 ;
        RECT 16.965 1.945 31.270 2.115 ;
        RECT 0.135 2.845 15.850 3.135 ;
        RECT 16.120 2.845 31.835 3.135 ;
        RECT 0.135 3.405 15.850 3.695 ;
        RECT 16.120 3.405 31.835 3.695 ;
        RECT 0.135 3.695 0.425 6.115 ;
        RECT 15.560 3.695 15.850 6.115 ;
        RECT 16.120 3.695 16.410 6.115 ;
        RECT 31.545 3.695 31.835 6.115 ;
        RECT 0.700 4.425 15.005 4.595 ;
        RECT 16.965 4.425 31.270 4.595 ;
        RECT 0.780 4.870 0.950 5.200 ;
        RECT 15.060 4.870 15.230 5.200 ;
        RECT 16.740 4.870 16.910 5.200 ;
        RECT 31.020 4.870 31.190 5.200 ;
        RECT 0.135 6.115 15.850 6.405 ;
        RECT 16.120 6.115 31.835 6.405 ;
      LAYER met1 ;
        RECT 15.850 0.135 31.835 0.425 ;
        RECT 0.135 0.425 0.425 2.845 ;
        RECT 15.560 0.425 16.410 2.845 ;
        RECT 31.545 0.425 31.835 2.845 ;
        RECT 0.720 0.695 1.010 1.620 ;
        RECT 30.960 0.695 31.250 1.620 ;
        RECT 15.000 1.390 15.290 2.575 ;
        RECT 16.680 1.390 16.970 2.575 ;
        RECT 0.720 1.915 1.010 2.575 ;
        RECT 30.960 1.915 31.250 2.575 ;
        RECT 0.135 2.845 31.835 3.695 ;
        RECT 0.135 3.695 0.425 6.115 ;
        RECT 15.560 3.695 16.410 6.115 ;
        RECT 31.545 3.695 31.835 6.115 ;
        RECT 0.720 3.965 1.010 4.625 ;
        RECT 15.000 3.965 15.290 5.150 ;
        RECT 16.680 3.965 16.970 5.150 ;
        RECT 30.960 3.965 31.250 4.625 ;
        RECT 0.720 4.920 1.010 5.845 ;
        RECT 30.960 4.920 31.250 5.845 ;
        RECT 0.135 6.115 31.835 6.405 ;
  END
END triode_tile_mirrored

END LIBRARY
