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
        RECT 0.125 0.125 4.095 0.415 ;
        RECT 0.125 0.415 0.415 6.445 ;
        RECT 3.805 0.415 4.095 6.445 ;
        RECT 1.095 1.095 1.445 3.175 ;
        RECT 1.655 1.095 2.005 3.175 ;
        RECT 2.215 1.095 2.565 3.175 ;
        RECT 2.775 1.095 3.125 3.175 ;
        RECT 1.095 3.685 1.445 5.765 ;
        RECT 1.655 3.685 2.005 5.765 ;
        RECT 2.215 3.685 2.565 5.765 ;
        RECT 2.775 3.685 3.125 5.765 ;
        RECT 0.125 6.445 4.095 6.735 ;
      LAYER met1 ;
        RECT 0.125 0.415 0.415 1.095 ;
        RECT 3.805 0.415 4.095 1.095 ;
        RECT 0.125 1.095 1.445 3.175 ;
        RECT 1.655 1.095 2.005 3.175 ;
        RECT 2.215 1.095 2.565 3.175 ;
        RECT 2.775 1.095 4.095 3.175 ;
        RECT 0.125 3.175 0.415 3.685 ;
        RECT 3.805 3.175 4.095 3.685 ;
        RECT 0.125 3.685 1.445 5.765 ;
        RECT 1.655 3.685 2.565 5.765 ;
        RECT 2.775 3.685 4.095 5.765 ;
        RECT 0.125 5.765 0.415 6.445 ;
        RECT 3.805 5.765 4.095 6.445 ;
        RECT 0.125 6.445 4.095 6.735 ;
  END
END res_string_min

END LIBRARY
