VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_simple_max
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 426.050 BY 19.350 ;
  PIN in
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 18.950 425.500 19.350 ;
    END
  END in
  PIN out
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 18.250 425.500 18.650 ;
    END
  END out
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.000 425.500 0.400 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.275 1.295 0.565 17.355 ;
    END
  END b
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 426.050 19.350 ;
      LAYER met1 ;
        RECT 0.000 0.000 426.050 0.875 ;
        RECT 0.855 0.875 426.050 17.775 ;
        RECT 0.275 1.005 0.855 1.295 ;
        RECT 0.275 17.355 0.855 17.645 ;
        RECT 0.000 17.775 426.050 19.350 ;
      LAYER met2 ;
        RECT 0.000 0.820 426.050 17.830 ;
      LAYER met3 ;
        RECT 0.000 0.000 426.050 19.350 ;
  END
END mirror_simple_max

END LIBRARY
