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
        RECT 0.135 0.135 1.995 0.425 ;
        RECT 0.135 0.425 0.425 2.765 ;
        RECT 1.705 0.425 1.995 2.765 ;
        RECT 0.775 1.300 0.945 1.630 ;
        RECT 1.205 1.300 1.375 1.630 ;
        RECT 0.695 1.865 1.150 2.035 ;
        RECT 0.135 2.765 1.995 3.055 ;
      LAYER met1 ;
        RECT 0.135 0.425 0.425 2.765 ;
        RECT 1.705 0.425 1.995 2.765 ;
        RECT 0.715 0.695 1.005 1.580 ;
        RECT 1.145 1.350 1.435 2.495 ;
        RECT 0.715 1.835 1.005 2.495 ;
        RECT 0.135 2.765 1.995 3.055 ;
  END
END triode_unit_min

END LIBRARY
