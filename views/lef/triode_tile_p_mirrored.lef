VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO triode_tile_p_mirrored
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 32.150 BY 6.810 ;
  PIN d0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 15.060 2.345 15.320 2.665 ;
    END
  END d0
  PIN g0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.780 2.345 1.040 2.665 ;
    END
  END g0
  PIN s0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.780 0.740 1.040 1.060 ;
    END
  END s0
  PIN d1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 16.830 2.345 17.090 2.665 ;
    END
  END d1
  PIN g1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 31.110 2.345 31.370 2.665 ;
    END
  END g1
  PIN s1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 31.110 0.740 31.370 1.060 ;
    END
  END s1
  PIN d2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 15.060 4.145 15.320 4.465 ;
    END
  END d2
  PIN g2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.780 4.145 1.040 4.465 ;
    END
  END g2
  PIN s2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.780 5.750 1.040 6.070 ;
    END
  END s2
  PIN d3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 16.830 4.145 17.090 4.465 ;
    END
  END d3
  PIN g3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 31.110 4.145 31.370 4.465 ;
    END
  END g3
  PIN s3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 31.110 5.750 31.370 6.070 ;
    END
  END s3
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
        RECT 0.000 0.000 32.150 6.810 ;
      LAYER met1 ;
        RECT 16.315 0.000 32.150 0.180 ;
        RECT 15.895 0.180 32.150 6.810 ;
        RECT 0.180 0.470 0.470 0.740 ;
        RECT 15.605 0.470 15.895 6.810 ;
        RECT 0.000 0.740 15.605 6.810 ;
      LAYER met2 ;
        RECT 0.000 0.000 32.150 0.320 ;
        RECT 0.000 0.320 0.360 1.480 ;
        RECT 1.460 0.320 30.690 1.480 ;
        RECT 31.790 0.320 32.150 6.810 ;
        RECT 0.000 1.480 31.790 1.925 ;
        RECT 0.000 1.925 0.360 3.085 ;
        RECT 1.460 1.925 14.640 3.085 ;
        RECT 15.740 1.925 16.410 3.085 ;
        RECT 17.510 1.925 30.690 3.085 ;
        RECT 0.000 3.085 31.790 3.725 ;
        RECT 0.000 3.725 0.360 4.885 ;
        RECT 1.460 3.725 14.640 4.885 ;
        RECT 15.740 3.725 16.410 4.885 ;
        RECT 17.510 3.725 30.690 4.885 ;
        RECT 0.000 4.885 31.790 5.330 ;
        RECT 0.000 5.330 0.360 6.490 ;
        RECT 1.460 5.330 30.690 6.490 ;
        RECT 0.000 6.490 31.790 6.810 ;
  END
END triode_tile_p_mirrored

END LIBRARY
