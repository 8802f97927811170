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
        RECT 0.125 0.125 30.705 0.415 ;
        RECT 0.125 0.415 0.415 4.985 ;
        RECT 30.415 0.415 30.705 4.985 ;
        RECT 0.770 1.330 0.940 1.660 ;
        RECT 15.050 1.330 15.220 1.660 ;
        RECT 15.610 1.330 15.780 1.660 ;
        RECT 29.890 1.330 30.060 1.660 ;
        RECT 0.690 1.935 14.995 2.105 ;
        RECT 15.835 1.935 30.140 2.105 ;
        RECT 0.690 3.295 14.995 3.465 ;
        RECT 15.835 3.295 30.140 3.465 ;
        RECT 0.770 3.740 0.940 4.070 ;
        RECT 15.050 3.740 15.220 4.070 ;
        RECT 15.610 3.740 15.780 4.070 ;
        RECT 29.890 3.740 30.060 4.070 ;
        RECT 0.125 4.985 30.705 5.275 ;
      LAYER met1 ;
        RECT 0.125 0.415 0.415 4.985 ;
        RECT 30.415 0.415 30.705 4.985 ;
        RECT 0.710 0.685 1.000 1.610 ;
        RECT 29.830 0.685 30.120 1.610 ;
        RECT 14.990 1.380 15.280 2.565 ;
        RECT 15.550 1.380 15.840 2.565 ;
        RECT 0.710 1.905 1.000 2.565 ;
        RECT 29.830 1.905 30.120 2.565 ;
        RECT 0.710 2.835 1.000 3.495 ;
        RECT 14.990 2.835 15.280 4.020 ;
        RECT 15.550 2.835 15.840 4.020 ;
        RECT 29.830 2.835 30.120 3.495 ;
        RECT 0.710 3.790 1.000 4.715 ;
        RECT 29.830 3.790 30.120 4.715 ;
        RECT 0.125 4.985 30.705 5.275 ;
  END
END triode_tile_bare_mirrored

END LIBRARY
