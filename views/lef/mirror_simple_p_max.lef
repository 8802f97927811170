VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_simple_p_max
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 427.895 BY 19.735 ;
  PIN in
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 19.335 427.300 19.735 ;
    END
  END in
  PIN out
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 18.635 427.300 19.035 ;
    END
  END out
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.000 427.300 0.400 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.285 1.295 0.575 17.740 ;
    END
  END b
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 427.895 19.735 ;
      LAYER met1 ;
        RECT 0.000 0.000 427.895 0.875 ;
        RECT 0.900 0.875 427.895 18.160 ;
        RECT 0.285 1.005 0.900 1.295 ;
        RECT 0.285 17.740 0.900 18.030 ;
        RECT 0.000 18.160 427.895 19.735 ;
      LAYER met2 ;
        RECT 427.720 0.000 427.895 19.735 ;
        RECT 0.000 0.820 427.720 18.215 ;
      LAYER met3 ;
        RECT 0.000 0.000 427.895 19.735 ;
  END
END mirror_simple_p_max

END LIBRARY
