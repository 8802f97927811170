VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO triode_unit_max
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 650.660 BY 22.770 ;
  PIN d
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 21.010 21.755 21.270 22.075 ;
    END
  END d
  PIN g
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.730 21.755 0.990 22.075 ;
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
        RECT 0.135 0.135 650.525 0.425 ;
    END
  END b
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 650.660 22.770 ;
      LAYER met1 ;
        RECT 0.135 0.425 0.425 0.695 ;
        RECT 650.235 0.425 650.525 0.695 ;
        RECT 0.000 0.695 650.660 22.770 ;
      LAYER met2 ;
        RECT 0.000 0.000 0.310 22.495 ;
        RECT 0.310 0.000 1.410 0.275 ;
        RECT 1.410 0.000 20.590 22.495 ;
        RECT 20.590 0.000 21.690 21.335 ;
        RECT 21.690 0.000 650.660 22.770 ;
        RECT 0.310 1.435 1.410 21.335 ;
        RECT 0.000 22.495 21.690 22.770 ;
  END
END triode_unit_max

END LIBRARY
