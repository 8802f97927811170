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
        RECT 0.135 0.135 3.905 0.425 ;
        RECT 0.135 0.425 0.425 3.345 ;
        RECT 3.615 0.425 3.905 3.345 ;
        RECT 0.775 1.250 0.945 2.260 ;
        RECT 1.555 1.250 1.725 2.260 ;
        RECT 2.335 1.250 2.505 2.260 ;
        RECT 3.115 1.250 3.285 2.260 ;
        RECT 0.695 2.445 3.060 2.615 ;
        RECT 0.135 3.345 3.905 3.635 ;
      LAYER met1 ;
        RECT 0.135 0.425 0.425 3.345 ;
        RECT 3.615 0.425 3.905 3.345 ;
        RECT 0.715 0.695 2.565 0.985 ;
        RECT 0.715 0.985 1.005 2.050 ;
        RECT 2.275 0.985 2.565 2.050 ;
        RECT 1.495 1.460 1.785 2.785 ;
        RECT 3.055 1.460 3.345 2.785 ;
        RECT 0.715 2.415 1.005 3.075 ;
        RECT 1.495 2.785 3.345 3.075 ;
        RECT 0.135 3.345 3.905 3.635 ;
  END
END triode_unit_f3

END LIBRARY
