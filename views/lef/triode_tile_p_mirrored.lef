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
        RECT 0.180 0.180 15.895 0.470 ;
        RECT 16.255 0.180 31.970 0.470 ;
        RECT 0.180 0.470 0.470 2.935 ;
        RECT 15.605 0.470 15.895 2.935 ;
        RECT 16.255 0.470 16.545 2.935 ;
        RECT 31.680 0.470 31.970 2.935 ;
        RECT 0.825 1.385 0.995 1.715 ;
        RECT 15.105 1.385 15.275 1.715 ;
        RECT 16.875 1.385 17.045 1.715 ;
        RECT 31.155 1.385 31.325 1.715 ;
        RECT 0.745 2.035 15.050 2.205 ;
        RECT 17.100 2.035 31.405 2.205 ;
        RECT 0.180 2.935 15.895 3.225 ;
        RECT 16.255 2.935 31.970 3.225 ;
        RECT 0.180 3.585 15.895 3.875 ;
        RECT 16.255 3.585 31.970 3.875 ;
        RECT 0.180 3.875 0.470 6.340 ;
        RECT 15.605 3.875 15.895 6.340 ;
        RECT 16.255 3.875 16.545 6.340 ;
        RECT 31.680 3.875 31.970 6.340 ;
        RECT 0.745 4.605 15.050 4.775 ;
        RECT 17.100 4.605 31.405 4.775 ;
        RECT 0.825 5.095 0.995 5.425 ;
        RECT 15.105 5.095 15.275 5.425 ;
        RECT 16.875 5.095 17.045 5.425 ;
        RECT 31.155 5.095 31.325 5.425 ;
        RECT 0.180 6.340 15.895 6.630 ;
        RECT 16.255 6.340 31.970 6.630 ;
      LAYER met1 ;
        RECT 15.895 0.180 31.970 0.470 ;
        RECT 0.180 0.470 0.470 2.935 ;
        RECT 15.605 0.470 16.545 2.935 ;
        RECT 31.680 0.470 31.970 2.935 ;
        RECT 0.765 0.740 1.055 1.665 ;
        RECT 31.095 0.740 31.385 1.665 ;
        RECT 15.045 1.435 15.335 2.665 ;
        RECT 16.815 1.435 17.105 2.665 ;
        RECT 0.765 2.005 1.055 2.665 ;
        RECT 31.095 2.005 31.385 2.665 ;
        RECT 0.180 2.935 31.970 3.875 ;
        RECT 0.180 3.875 0.470 6.340 ;
        RECT 15.605 3.875 16.545 6.340 ;
        RECT 31.680 3.875 31.970 6.340 ;
        RECT 0.765 4.145 1.055 4.805 ;
        RECT 15.045 4.145 15.335 5.375 ;
        RECT 16.815 4.145 17.105 5.375 ;
        RECT 31.095 4.145 31.385 4.805 ;
        RECT 0.765 5.145 1.055 6.070 ;
        RECT 31.095 5.145 31.385 6.070 ;
        RECT 0.180 6.340 31.970 6.630 ;
  END
END triode_tile_p_mirrored

END LIBRARY
