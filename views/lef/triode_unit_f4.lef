VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO triode_unit_f4
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 58.825 BY 3.270 ;
  PIN d
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 15.015 2.255 15.275 2.575 ;
    END
  END d
  PIN g
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.735 2.255 0.995 2.575 ;
    END
  END g
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.735 0.695 0.995 1.015 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.135 0.135 58.690 0.425 ;
    END
  END b
  OBS
      LAYER li1 ;
        RECT 0.135 0.135 58.690 0.425 ;
        RECT 0.135 0.425 0.425 2.845 ;
        RECT 58.400 0.425 58.690 2.845 ;
        RECT 0.780 1.340 0.950 1.670 ;
        RECT 15.060 1.340 15.230 1.670 ;
        RECT 29.340 1.340 29.510 1.670 ;
        RECT 43.620 1.340 43.790 1.670 ;
        RECT 57.900 1.340 58.070 1.670 ;
        RECT 0.700 1.945 57.845 2.115 ;
        RECT 0.135 2.845 58.690 3.135 ;
      LAYER met1 ;
        RECT 0.135 0.425 0.425 2.845 ;
        RECT 58.400 0.425 58.690 2.845 ;
        RECT 0.720 0.695 58.130 0.985 ;
        RECT 0.720 0.985 1.010 1.620 ;
        RECT 29.280 0.985 29.570 1.620 ;
        RECT 57.840 0.985 58.130 1.620 ;
        RECT 15.000 1.390 15.290 2.285 ;
        RECT 43.560 1.390 43.850 2.285 ;
        RECT 0.720 1.915 1.010 2.575 ;
        RECT 15.000 2.285 43.850 2.575 ;
        RECT 0.135 2.845 58.690 3.135 ;
  END
END triode_unit_f4

END LIBRARY
