VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO triode_unit_p_f2
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.350 BY 4.905 ;
  PIN d
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.055 3.845 2.315 4.165 ;
    END
  END d
  PIN g
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.775 3.845 1.035 4.165 ;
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
        RECT 0.180 0.180 4.170 0.470 ;
    END
  END b
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 4.350 4.905 ;
      LAYER met1 ;
        RECT 0.180 0.470 0.470 0.740 ;
        RECT 3.880 0.470 4.170 0.740 ;
        RECT 0.000 0.740 4.350 4.905 ;
      LAYER met2 ;
        RECT 0.000 0.000 0.355 4.585 ;
        RECT 0.355 0.000 1.455 0.320 ;
        RECT 1.455 0.000 1.635 4.585 ;
        RECT 1.635 0.000 2.735 3.425 ;
        RECT 2.735 0.000 4.350 4.905 ;
        RECT 0.355 1.480 1.455 3.425 ;
        RECT 0.000 4.585 2.735 4.905 ;
  END
END triode_unit_p_f2

END LIBRARY
