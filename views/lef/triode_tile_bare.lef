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
        RECT 0.125 0.125 30.705 0.415 ;
        RECT 0.125 0.415 0.415 4.985 ;
        RECT 30.415 0.415 30.705 4.985 ;
        RECT 0.770 1.330 0.940 1.660 ;
        RECT 15.050 1.330 15.220 1.660 ;
        RECT 15.635 1.330 15.805 1.660 ;
        RECT 29.915 1.330 30.085 1.660 ;
        RECT 0.690 1.935 14.995 2.105 ;
        RECT 15.555 1.935 29.860 2.105 ;
        RECT 0.770 3.480 0.940 3.810 ;
        RECT 15.050 3.480 15.220 3.810 ;
        RECT 15.635 3.480 15.805 3.810 ;
        RECT 29.915 3.480 30.085 3.810 ;
        RECT 0.690 4.085 14.995 4.255 ;
        RECT 15.555 4.085 29.860 4.255 ;
        RECT 0.125 4.985 30.705 5.275 ;
      LAYER met1 ;
        RECT 0.125 0.415 0.415 4.985 ;
        RECT 30.415 0.415 30.705 4.985 ;
        RECT 0.710 0.685 1.000 1.610 ;
        RECT 15.575 0.685 15.865 1.610 ;
        RECT 14.990 1.380 15.280 2.565 ;
        RECT 29.855 1.380 30.145 2.565 ;
        RECT 0.710 1.905 1.000 2.565 ;
        RECT 15.575 1.905 15.865 2.565 ;
        RECT 0.710 2.835 1.000 3.760 ;
        RECT 15.575 2.835 15.865 3.760 ;
        RECT 14.990 3.530 15.280 4.715 ;
        RECT 29.855 3.530 30.145 4.715 ;
        RECT 0.710 4.055 1.000 4.715 ;
        RECT 15.575 4.055 15.865 4.715 ;
        RECT 0.125 4.985 30.705 5.275 ;
  END
END triode_tile_bare

END LIBRARY
