VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO triode_unit_min
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.340 BY 3.170 ;
  PIN d
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.240 2.195 1.530 2.485 ;
    END
  END d
  PIN g
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.810 2.195 1.100 2.485 ;
    END
  END g
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.810 0.685 1.100 0.975 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 2.215 0.415 ;
    END
  END b
  OBS
      LAYER li1 ;
        RECT 0.125 0.125 2.215 0.415 ;
        RECT 0.125 0.415 0.415 2.755 ;
        RECT 1.925 0.415 2.215 2.755 ;
        RECT 0.870 1.290 1.040 1.620 ;
        RECT 1.300 1.290 1.470 1.620 ;
        RECT 0.790 1.855 1.245 2.025 ;
        RECT 0.125 2.755 2.215 3.045 ;
      LAYER met1 ;
        RECT 0.125 0.415 0.415 2.755 ;
        RECT 1.925 0.415 2.215 2.755 ;
        RECT 0.810 0.975 1.100 1.570 ;
        RECT 1.240 1.340 1.530 2.195 ;
        RECT 0.810 1.825 1.100 2.195 ;
        RECT 0.125 2.755 2.215 3.045 ;
  END
END triode_unit_min

END LIBRARY
