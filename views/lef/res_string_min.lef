VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO res_string_min
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.220 BY 6.860 ;
  PIN a
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.700 1.975 1.960 2.295 ;
    END
  END a
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.260 1.975 2.520 2.295 ;
    END
  END b
  PIN t1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.980 4.565 2.240 4.885 ;
    END
  END t1
  PIN sub
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 4.095 0.415 ;
    END
  END sub
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 4.220 6.860 ;
      LAYER met1 ;
        RECT 0.125 0.415 0.415 0.835 ;
        RECT 3.805 0.415 4.095 0.835 ;
        RECT 0.000 0.835 4.220 6.860 ;
      LAYER met2 ;
        RECT 0.000 0.835 2.940 1.555 ;
        RECT 2.940 0.835 4.220 2.715 ;
        RECT 0.000 1.555 1.280 2.715 ;
        RECT 0.000 2.715 4.220 4.145 ;
        RECT 0.000 4.145 1.560 5.305 ;
        RECT 2.660 4.145 4.220 6.860 ;
        RECT 0.000 5.305 2.660 6.860 ;
  END
END res_string_min

END LIBRARY
