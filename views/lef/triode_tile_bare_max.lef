VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO triode_tile_bare_max
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 650.640 BY 22.750 ;
  PIN d0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 21.000 21.745 21.260 22.065 ;
    END
  END d0
  PIN g0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.720 21.745 0.980 22.065 ;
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
        RECT 0.125 0.125 650.515 0.415 ;
    END
  END b
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 650.640 22.750 ;
      LAYER met1 ;
        RECT 0.125 0.415 0.415 0.685 ;
        RECT 650.225 0.415 650.515 0.685 ;
        RECT 0.000 0.685 650.640 22.750 ;
      LAYER met2 ;
        RECT 0.000 0.000 0.300 22.485 ;
        RECT 0.300 0.000 1.400 0.265 ;
        RECT 1.400 0.000 20.580 22.485 ;
        RECT 20.580 0.000 21.680 21.325 ;
        RECT 21.680 0.000 650.640 22.750 ;
        RECT 0.300 1.425 1.400 21.325 ;
        RECT 0.000 22.485 21.680 22.750 ;
  END
END triode_tile_bare_max

END LIBRARY
