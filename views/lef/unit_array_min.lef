VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO unit_array_min
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 11.870 BY 10.610 ;
  PIN d
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.550 2.000 11.320 3.000 ;
    END
  END d
  PIN s1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.985 0.700 3.985 1.700 ;
    END
  END s1
  PIN gon
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.550 0.000 11.320 0.400 ;
    END
  END gon
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 3.715 0.415 10.195 ;
    END
  END b
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 11.870 10.610 ;
      LAYER met1 ;
        RECT 0.000 0.000 11.870 3.295 ;
        RECT 0.705 3.295 11.870 10.610 ;
        RECT 0.125 3.425 0.705 3.715 ;
        RECT 0.125 10.195 0.705 10.485 ;
      LAYER met2 ;
        RECT 0.000 0.700 0.550 1.580 ;
        RECT 0.550 0.700 1.985 1.700 ;
        RECT 3.985 0.700 11.870 1.700 ;
        RECT 0.550 3.385 11.870 10.610 ;
        RECT 0.000 3.420 0.550 10.610 ;
      LAYER met3 ;
        RECT 0.000 0.000 1.285 2.400 ;
        RECT 4.685 0.000 11.870 10.610 ;
        RECT 0.000 2.400 4.685 10.610 ;
  END
END unit_array_min

END LIBRARY
