VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO triode_tile_max
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 650.660 BY 182.160 ;
  PIN d0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 21.010 21.755 21.270 22.075 ;
    END
  END d0
  PIN g0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.730 21.755 0.990 22.075 ;
    END
  END g0
  PIN s0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.730 0.695 0.990 1.015 ;
    END
  END s0
  PIN d1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 21.010 44.525 21.270 44.845 ;
    END
  END d1
  PIN g1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.730 44.525 0.990 44.845 ;
    END
  END g1
  PIN s1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.730 23.465 0.990 23.785 ;
    END
  END s1
  PIN d2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 21.010 67.295 21.270 67.615 ;
    END
  END d2
  PIN g2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.730 67.295 0.990 67.615 ;
    END
  END g2
  PIN s2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.730 46.235 0.990 46.555 ;
    END
  END s2
  PIN d3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 21.010 90.065 21.270 90.385 ;
    END
  END d3
  PIN g3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.730 90.065 0.990 90.385 ;
    END
  END g3
  PIN s3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.730 69.005 0.990 69.325 ;
    END
  END s3
  PIN d4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 21.010 112.835 21.270 113.155 ;
    END
  END d4
  PIN g4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.730 112.835 0.990 113.155 ;
    END
  END g4
  PIN s4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.730 91.775 0.990 92.095 ;
    END
  END s4
  PIN d5
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 21.010 135.605 21.270 135.925 ;
    END
  END d5
  PIN g5
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.730 135.605 0.990 135.925 ;
    END
  END g5
  PIN s5
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.730 114.545 0.990 114.865 ;
    END
  END s5
  PIN d6
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 21.010 158.375 21.270 158.695 ;
    END
  END d6
  PIN g6
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.730 158.375 0.990 158.695 ;
    END
  END g6
  PIN s6
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.730 137.315 0.990 137.635 ;
    END
  END s6
  PIN d7
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 21.010 181.145 21.270 181.465 ;
    END
  END d7
  PIN g7
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.730 181.145 0.990 181.465 ;
    END
  END g7
  PIN s7
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.730 160.085 0.990 160.405 ;
    END
  END s7
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.135 0.135 650.525 0.425 ;
    END
  END b
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 650.660 182.160 ;
      LAYER met1 ;
        RECT 0.135 0.425 0.425 0.695 ;
        RECT 650.235 0.425 650.525 0.695 ;
        RECT 0.000 0.695 650.660 182.160 ;
      LAYER met2 ;
        RECT 0.000 0.000 0.310 181.885 ;
        RECT 0.310 0.000 1.410 0.275 ;
        RECT 1.410 0.000 20.590 181.885 ;
        RECT 20.590 0.000 21.690 21.335 ;
        RECT 21.690 0.000 650.660 182.160 ;
        RECT 0.310 1.435 1.410 21.335 ;
        RECT 0.310 22.495 1.410 23.045 ;
        RECT 20.590 22.495 21.690 44.105 ;
        RECT 0.310 24.205 1.410 44.105 ;
        RECT 0.310 45.265 1.410 45.815 ;
        RECT 20.590 45.265 21.690 66.875 ;
        RECT 0.310 46.975 1.410 66.875 ;
        RECT 0.310 68.035 1.410 68.585 ;
        RECT 20.590 68.035 21.690 89.645 ;
        RECT 0.310 69.745 1.410 89.645 ;
        RECT 0.310 90.805 1.410 91.355 ;
        RECT 20.590 90.805 21.690 112.415 ;
        RECT 0.310 92.515 1.410 112.415 ;
        RECT 0.310 113.575 1.410 114.125 ;
        RECT 20.590 113.575 21.690 135.185 ;
        RECT 0.310 115.285 1.410 135.185 ;
        RECT 0.310 136.345 1.410 136.895 ;
        RECT 20.590 136.345 21.690 157.955 ;
        RECT 0.310 138.055 1.410 157.955 ;
        RECT 0.310 159.115 1.410 159.665 ;
        RECT 20.590 159.115 21.690 180.725 ;
        RECT 0.310 160.825 1.410 180.725 ;
        RECT 0.000 181.885 21.690 182.160 ;
  END
END triode_tile_max

END LIBRARY
