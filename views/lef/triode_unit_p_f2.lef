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
        RECT 0.180 0.180 4.170 0.470 ;
        RECT 0.180 0.470 0.470 4.435 ;
        RECT 3.880 0.470 4.170 4.435 ;
        RECT 0.820 1.285 0.990 3.315 ;
        RECT 2.100 1.285 2.270 3.315 ;
        RECT 3.380 1.285 3.550 3.315 ;
        RECT 0.740 3.535 3.325 3.705 ;
        RECT 0.180 4.435 4.170 4.725 ;
      LAYER met1 ;
        RECT 0.180 0.470 0.470 4.435 ;
        RECT 3.880 0.470 4.170 4.435 ;
        RECT 0.760 0.740 3.610 1.030 ;
        RECT 0.760 1.030 1.050 3.135 ;
        RECT 3.320 1.030 3.610 3.135 ;
        RECT 2.040 1.465 2.330 4.165 ;
        RECT 0.760 3.505 1.050 4.165 ;
        RECT 0.180 4.435 4.170 4.725 ;
  END
END triode_unit_p_f2

END LIBRARY
