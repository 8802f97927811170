VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO unit_array
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 134.885 BY 32.850 ;
  PIN d
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.550 6.800 134.335 7.800 ;
    END
  END d
  PIN s1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 67.990 5.500 69.990 6.500 ;
    END
  END s1
  PIN s2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 67.290 4.200 69.290 5.200 ;
    END
  END s2
  PIN gon
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.550 3.500 134.335 3.900 ;
    END
  END gon
  PIN g0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.550 2.800 134.335 3.200 ;
    END
  END g0
  PIN g1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.550 2.100 134.335 2.500 ;
    END
  END g1
  PIN g2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.550 1.400 134.335 1.800 ;
    END
  END g2
  PIN g3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.550 0.700 134.335 1.100 ;
    END
  END g3
  PIN g4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.550 0.000 134.335 0.400 ;
    END
  END g4
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 8.515 0.415 32.435 ;
    END
  END b
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 134.885 32.850 ;
      LAYER met1 ;
        RECT 0.000 0.000 134.885 8.095 ;
        RECT 0.710 8.095 134.885 32.850 ;
        RECT 0.125 8.225 0.710 8.515 ;
        RECT 0.125 32.435 0.710 32.725 ;
      LAYER met2 ;
        RECT 0.550 4.200 67.290 4.320 ;
        RECT 69.290 4.200 134.885 5.200 ;
        RECT 0.000 4.320 67.290 5.200 ;
        RECT 0.000 5.200 66.870 5.500 ;
        RECT 70.410 5.200 134.885 5.500 ;
        RECT 0.000 5.500 67.990 6.380 ;
        RECT 69.990 5.500 134.885 6.500 ;
        RECT 0.550 6.380 67.990 6.500 ;
        RECT 0.550 8.185 134.885 32.850 ;
        RECT 0.000 8.220 0.550 32.850 ;
      LAYER met3 ;
        RECT 0.000 0.000 134.885 3.500 ;
        RECT 0.000 3.500 66.590 5.900 ;
        RECT 69.990 3.500 134.885 4.800 ;
        RECT 70.690 4.800 134.885 32.850 ;
        RECT 0.000 5.900 67.290 7.200 ;
        RECT 0.000 7.200 70.690 32.850 ;
  END
END unit_array

END LIBRARY
