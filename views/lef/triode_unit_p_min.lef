VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO triode_unit_p_min
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.450 BY 3.325 ;
  PIN d
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.295 2.295 1.585 2.585 ;
    END
  END d
  PIN g
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.865 2.295 1.155 2.585 ;
    END
  END g
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.865 0.740 1.155 1.030 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 2.270 0.470 ;
    END
  END b
  OBS
      LAYER li1 ;
        RECT 0.180 0.180 2.270 0.470 ;
        RECT 0.180 0.470 0.470 2.855 ;
        RECT 1.980 0.470 2.270 2.855 ;
        RECT 0.925 1.345 1.095 1.675 ;
        RECT 1.355 1.345 1.525 1.675 ;
        RECT 0.845 1.955 1.300 2.125 ;
        RECT 0.180 2.855 2.270 3.145 ;
      LAYER met1 ;
        RECT 0.180 0.470 0.470 2.855 ;
        RECT 1.980 0.470 2.270 2.855 ;
        RECT 0.865 1.030 1.155 1.625 ;
        RECT 1.295 1.395 1.585 2.295 ;
        RECT 0.865 1.925 1.155 2.295 ;
        RECT 0.180 2.855 2.270 3.145 ;
  END
END triode_unit_p_min

END LIBRARY
