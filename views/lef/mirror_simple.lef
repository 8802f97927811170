VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_simple
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 104.410 BY 11.850 ;
  PIN in
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 10.750 103.860 11.150 ;
    END
  END in
  PIN out
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 11.450 103.860 11.850 ;
    END
  END out
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.000 103.860 0.400 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.275 1.295 0.565 9.855 ;
    END
  END b
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 104.410 11.850 ;
      LAYER met1 ;
        RECT 0.000 0.000 104.410 0.875 ;
        RECT 0.855 0.875 104.410 10.275 ;
        RECT 0.275 1.005 0.855 1.295 ;
        RECT 0.275 9.855 0.855 10.145 ;
        RECT 0.000 10.275 104.410 11.850 ;
      LAYER met2 ;
        RECT 0.000 0.820 104.410 10.330 ;
      LAYER met3 ;
        RECT 0.000 0.000 104.410 11.850 ;
  END
END mirror_simple

END LIBRARY
