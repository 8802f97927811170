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
        RECT 0.180 0.180 2.040 0.470 ;
        RECT 0.180 0.470 0.470 2.855 ;
        RECT 1.750 0.470 2.040 2.855 ;
        RECT 0.820 1.345 0.990 1.675 ;
        RECT 1.250 1.345 1.420 1.675 ;
        RECT 0.740 1.955 1.195 2.125 ;
        RECT 0.180 2.855 2.040 3.145 ;
      LAYER met1 ;
        RECT 0.180 0.470 0.470 2.855 ;
        RECT 1.750 0.470 2.040 2.855 ;
        RECT 0.760 0.740 1.050 1.625 ;
        RECT 1.190 1.395 1.480 2.585 ;
        RECT 0.760 1.925 1.050 2.585 ;
        RECT 0.180 2.855 2.040 3.145 ;
  END
END triode_unit_p_min

END LIBRARY
