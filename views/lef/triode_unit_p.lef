VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO triode_unit_p
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 16.075 BY 3.405 ;
  PIN d
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 15.060 2.345 15.320 2.665 ;
    END
  END d
  PIN g
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.780 2.345 1.040 2.665 ;
    END
  END g
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.780 0.740 1.040 1.060 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 15.895 0.470 ;
    END
  END b
  OBS
      LAYER li1 ;
        RECT 0.180 0.180 15.895 0.470 ;
        RECT 0.180 0.470 0.470 2.935 ;
        RECT 15.605 0.470 15.895 2.935 ;
        RECT 0.825 1.385 0.995 1.715 ;
        RECT 15.105 1.385 15.275 1.715 ;
        RECT 0.745 2.035 15.050 2.205 ;
        RECT 0.180 2.935 15.895 3.225 ;
      LAYER met1 ;
        RECT 0.180 0.470 0.470 2.935 ;
        RECT 15.605 0.470 15.895 2.935 ;
        RECT 0.765 0.740 1.055 1.665 ;
        RECT 15.045 1.435 15.335 2.665 ;
        RECT 0.765 2.005 1.055 2.665 ;
        RECT 0.180 2.935 15.895 3.225 ;
  END
END triode_unit_p

END LIBRARY
