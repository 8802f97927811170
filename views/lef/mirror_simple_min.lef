VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_simple_min
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 11.410 BY 9.770 ;
  PIN in
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 8.670 10.860 9.070 ;
    END
  END in
  PIN out
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 9.370 10.860 9.770 ;
    END
  END out
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.000 10.860 0.400 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.275 1.295 0.565 7.775 ;
    END
  END b
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 11.410 9.770 ;
      LAYER met1 ;
        RECT 0.000 0.000 11.410 0.875 ;
        RECT 0.855 0.875 11.410 8.195 ;
        RECT 0.275 1.005 0.855 1.295 ;
        RECT 0.275 7.775 0.855 8.065 ;
        RECT 0.000 8.195 11.410 9.770 ;
      LAYER met2 ;
        RECT 0.000 0.820 11.410 8.250 ;
      LAYER met3 ;
        RECT 0.000 0.000 11.410 9.770 ;
  END
END mirror_simple_min

END LIBRARY
