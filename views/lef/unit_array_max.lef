VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO unit_array_max
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 772.920 BY 37.150 ;
  PIN d
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.550 6.800 772.370 7.800 ;
    END
  END d
  PIN s1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 385.460 5.500 387.460 6.500 ;
    END
  END s1
  PIN s2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 385.460 4.200 387.460 5.200 ;
    END
  END s2
  PIN gon
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.550 3.500 772.370 3.900 ;
    END
  END gon
  PIN g0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.550 2.800 772.370 3.200 ;
    END
  END g0
  PIN g1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.550 2.100 772.370 2.500 ;
    END
  END g1
  PIN g2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.550 1.400 772.370 1.800 ;
    END
  END g2
  PIN g3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.550 0.700 772.370 1.100 ;
    END
  END g3
  PIN g4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.550 0.000 772.370 0.400 ;
    END
  END g4
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 8.515 0.415 36.735 ;
    END
  END b
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 772.920 37.150 ;
      LAYER met1 ;
        RECT 0.000 0.000 772.920 8.095 ;
        RECT 0.705 8.095 772.920 37.150 ;
        RECT 0.125 8.225 0.705 8.515 ;
        RECT 0.125 36.735 0.705 37.025 ;
      LAYER met2 ;
        RECT 0.550 4.200 385.460 4.320 ;
        RECT 387.460 4.200 772.920 5.200 ;
        RECT 0.000 4.320 385.460 5.200 ;
        RECT 0.000 5.200 385.040 5.500 ;
        RECT 387.880 5.200 772.920 5.500 ;
        RECT 0.000 5.500 385.460 6.380 ;
        RECT 387.460 5.500 772.920 6.500 ;
        RECT 0.550 6.380 385.460 6.500 ;
        RECT 0.550 8.185 772.920 8.220 ;
        RECT 0.000 8.220 772.920 37.150 ;
      LAYER met3 ;
        RECT 0.000 0.000 772.920 3.500 ;
        RECT 0.000 3.500 384.760 7.200 ;
        RECT 388.160 3.500 772.920 37.150 ;
        RECT 0.000 7.200 388.160 37.150 ;
  END
END unit_array_max

END LIBRARY
