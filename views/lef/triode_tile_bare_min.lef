VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO triode_tile_bare_min
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.110 BY 3.170 ;
  PIN d0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.150 2.165 1.410 2.485 ;
    END
  END d0
  PIN g0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.720 2.165 0.980 2.485 ;
    END
  END g0
  PIN s0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.720 0.685 0.980 1.005 ;
    END
  END s0
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 1.985 0.415 ;
    END
  END b
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 2.110 3.170 ;
      LAYER met1 ;
        RECT 0.125 0.415 0.415 0.685 ;
        RECT 1.695 0.415 1.985 0.685 ;
        RECT 0.000 0.685 2.110 3.170 ;
      LAYER met2 ;
        RECT 0.000 0.000 0.300 3.170 ;
        RECT 0.300 0.000 1.400 0.265 ;
        RECT 1.400 0.000 1.830 1.425 ;
        RECT 1.830 0.000 2.110 2.905 ;
        RECT 0.300 1.425 1.830 1.745 ;
        RECT 0.300 2.905 2.110 3.170 ;
  END
END triode_tile_bare_min

END LIBRARY
