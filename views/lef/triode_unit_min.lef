VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO triode_unit_min
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.130 BY 3.190 ;
  PIN d
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.160 2.175 1.420 2.495 ;
    END
  END d
  PIN g
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.730 2.175 0.990 2.495 ;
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
        RECT 0.135 0.135 1.995 0.425 ;
    END
  END b
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 2.130 3.190 ;
      LAYER met1 ;
        RECT 0.135 0.425 0.425 0.695 ;
        RECT 1.705 0.425 1.995 0.695 ;
        RECT 0.000 0.695 2.130 3.190 ;
      LAYER met2 ;
        RECT 0.000 0.000 0.310 3.190 ;
        RECT 0.310 0.000 1.410 0.275 ;
        RECT 1.410 0.000 1.840 1.435 ;
        RECT 1.840 0.000 2.130 2.915 ;
        RECT 0.310 1.435 1.840 1.755 ;
        RECT 0.310 2.915 2.130 3.190 ;
  END
END triode_unit_min

END LIBRARY
