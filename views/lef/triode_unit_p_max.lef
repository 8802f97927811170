VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO triode_unit_p_max
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 650.750 BY 22.905 ;
  PIN d
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 21.055 21.845 21.315 22.165 ;
    END
  END d
  PIN g
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.775 21.845 1.035 22.165 ;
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
        RECT 0.180 0.180 650.570 0.470 ;
    END
  END b
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 650.750 22.905 ;
      LAYER met1 ;
        RECT 0.180 0.470 0.470 0.740 ;
        RECT 650.280 0.470 650.570 0.740 ;
        RECT 0.000 0.740 650.750 22.905 ;
      LAYER met2 ;
        RECT 0.000 0.000 0.355 22.585 ;
        RECT 0.355 0.000 1.455 0.320 ;
        RECT 1.455 0.000 20.635 22.585 ;
        RECT 20.635 0.000 21.735 21.425 ;
        RECT 21.735 0.000 650.750 22.905 ;
        RECT 0.355 1.480 1.455 21.425 ;
        RECT 0.000 22.585 21.735 22.905 ;
  END
END triode_unit_p_max

END LIBRARY
