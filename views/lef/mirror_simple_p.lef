VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_simple_p
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 104.995 BY 15.735 ;
  PIN in
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 14.635 104.400 15.035 ;
    END
  END in
  PIN out
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 15.335 104.400 15.735 ;
    END
  END out
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.000 104.400 0.400 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.285 1.295 0.575 13.740 ;
    END
  END b
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 104.995 15.735 ;
      LAYER met1 ;
        RECT 0.000 0.000 104.995 0.875 ;
        RECT 0.900 0.875 104.995 14.160 ;
        RECT 0.285 1.005 0.900 1.295 ;
        RECT 0.285 13.740 0.900 14.030 ;
        RECT 0.000 14.160 104.995 15.735 ;
      LAYER met2 ;
        RECT 104.820 0.000 104.995 15.735 ;
        RECT 0.000 0.820 104.820 14.215 ;
      LAYER met3 ;
        RECT 0.000 0.000 104.995 15.735 ;
  END
END mirror_simple_p

END LIBRARY
