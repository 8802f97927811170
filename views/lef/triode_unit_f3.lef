VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO triode_unit_f3
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.040 BY 3.770 ;
  PIN d
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.510 2.755 1.770 3.075 ;
    END
  END d
  PIN g
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.730 2.755 0.990 3.075 ;
    END
  END g
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.730 0.695 0.990 1.015 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.135 0.135 3.905 0.425 ;
    END
  END b
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 4.040 3.770 ;
      LAYER met1 ;
        RECT 0.135 0.425 0.425 0.695 ;
        RECT 3.615 0.425 3.905 0.695 ;
        RECT 0.000 0.695 4.040 3.770 ;
      LAYER met2 ;
        RECT 0.000 0.000 0.310 3.495 ;
        RECT 0.310 0.000 1.410 0.275 ;
        RECT 1.410 0.000 2.190 1.435 ;
        RECT 2.190 0.000 4.040 3.770 ;
        RECT 0.310 1.435 2.190 2.335 ;
        RECT 0.000 3.495 2.190 3.770 ;
  END
END triode_unit_f3

END LIBRARY
