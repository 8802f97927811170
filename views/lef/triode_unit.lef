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
        RECT 0.135 0.135 15.850 0.425 ;
        RECT 0.135 0.425 0.425 2.845 ;
        RECT 15.560 0.425 15.850 2.845 ;
        RECT 0.780 1.340 0.950 1.670 ;
        RECT 15.060 1.340 15.230 1.670 ;
        RECT 0.700 1.945 15.005 2.115 ;
        RECT 0.135 2.845 15.850 3.135 ;
      LAYER met1 ;
        RECT 0.135 0.425 0.425 2.845 ;
        RECT 15.560 0.425 15.850 2.845 ;
        RECT 0.720 0.695 1.010 1.620 ;
        RECT 15.000 1.390 15.290 2.575 ;
        RECT 0.720 1.915 1.010 2.575 ;
        RECT 0.135 2.845 15.850 3.135 ;
  END
END triode_unit

END LIBRARY
