VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO triode_unit
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 15.985 BY 3.270 ;
  PIN d
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 15.015 2.255 15.275 2.575 ;
    END
  END d
  PIN g
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.735 2.255 0.995 2.575 ;
    END
  END g
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.735 0.695 0.995 1.015 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.135 0.135 15.850 0.425 ;
    END
  END b
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 15.985 3.270 ;
      LAYER met1 ;
        RECT 0.135 0.425 0.425 0.695 ;
        RECT 15.560 0.425 15.850 0.695 ;
        RECT 0.000 0.695 15.985 3.270 ;
      LAYER met2 ;
        RECT 0.000 0.000 0.315 3.270 ;
        RECT 0.315 0.000 1.415 0.275 ;
        RECT 1.415 0.000 14.595 2.995 ;
        RECT 14.595 0.000 15.695 1.835 ;
        RECT 15.695 0.000 15.985 3.270 ;
        RECT 0.315 1.435 1.415 1.835 ;
        RECT 0.315 2.995 15.695 3.270 ;
  END
END triode_unit

END LIBRARY
