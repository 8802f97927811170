VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO triode_unit_p_min
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.220 BY 3.325 ;
  PIN d
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.205 2.265 1.465 2.585 ;
    END
  END d
  PIN g
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.775 2.265 1.035 2.585 ;
    END
  END g
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.775 0.740 1.035 1.060 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 2.040 0.470 ;
    END
  END b
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 2.220 3.325 ;
      LAYER met1 ;
        RECT 0.180 0.470 0.470 0.740 ;
        RECT 1.750 0.470 2.040 0.740 ;
        RECT 0.000 0.740 2.220 3.325 ;
      LAYER met2 ;
        RECT 0.000 0.000 0.355 3.325 ;
        RECT 0.355 0.000 1.455 0.320 ;
        RECT 1.455 0.000 1.885 1.480 ;
        RECT 1.885 0.000 2.220 3.005 ;
        RECT 0.355 1.480 1.885 1.845 ;
        RECT 0.355 3.005 2.220 3.325 ;
  END
END triode_unit_p_min

END LIBRARY
