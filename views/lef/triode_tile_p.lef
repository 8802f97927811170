VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO triode_tile_p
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
        RECT 31.135 2.345 31.395 2.665 ;
    END
  END d1
  PIN g1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 16.855 2.345 17.115 2.665 ;
    END
  END g1
  PIN s1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 16.855 0.740 17.115 1.060 ;
    END
  END s1
  PIN d2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 15.060 5.750 15.320 6.070 ;
    END
  END d2
  PIN g2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.780 5.750 1.040 6.070 ;
    END
  END g2
  PIN s2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.780 4.145 1.040 4.465 ;
    END
  END s2
  PIN d3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 31.135 5.750 31.395 6.070 ;
    END
  END d3
  PIN g3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 16.855 5.750 17.115 6.070 ;
    END
  END g3
  PIN s3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 16.855 4.145 17.115 4.465 ;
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
        RECT 0.000 0.000 0.360 6.810 ;
        RECT 0.360 0.000 1.460 0.320 ;
        RECT 1.460 0.000 14.640 6.490 ;
        RECT 14.640 0.000 15.740 1.925 ;
        RECT 15.740 0.000 16.435 6.490 ;
        RECT 16.435 0.000 17.535 0.320 ;
        RECT 17.535 0.000 30.715 6.490 ;
        RECT 30.715 0.000 31.815 1.925 ;
        RECT 31.815 0.000 32.150 6.810 ;
        RECT 0.360 1.480 1.460 1.925 ;
        RECT 16.435 1.480 17.535 1.925 ;
        RECT 0.360 3.085 1.460 3.725 ;
        RECT 14.640 3.085 15.740 5.330 ;
        RECT 16.435 3.085 17.535 3.725 ;
        RECT 30.715 3.085 31.815 5.330 ;
        RECT 0.360 4.885 1.460 5.330 ;
        RECT 16.435 4.885 17.535 5.330 ;
        RECT 0.360 6.490 31.815 6.810 ;
  END
END triode_tile_p

END LIBRARY
