VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO res_string
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.580 BY 16.350 ;
  PIN a
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.655 1.095 2.005 3.175 ;
    END
  END a
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 5.575 1.095 5.925 3.175 ;
    END
  END b
  PIN t1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.655 13.175 2.565 15.255 ;
    END
  END t1
  PIN t2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.215 1.095 3.125 3.175 ;
    END
  END t2
  PIN t3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.775 13.175 3.685 15.255 ;
    END
  END t3
  PIN t4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.335 1.095 4.245 3.175 ;
    END
  END t4
  PIN t5
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.895 13.175 4.805 15.255 ;
    END
  END t5
  PIN t6
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 4.455 1.095 5.365 3.175 ;
    END
  END t6
  PIN t7
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 5.015 13.175 5.925 15.255 ;
    END
  END t7
  PIN sub
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 7.455 0.415 ;
    END
  END sub
  OBS
      LAYER li1 ;
        RECT 0.125 0.125 7.455 0.415 ;
        RECT 0.125 0.415 0.415 15.935 ;
        RECT 7.165 0.415 7.455 15.935 ;
        RECT 1.095 1.095 1.445 3.175 ;
        RECT 1.655 1.095 2.005 3.175 ;
        RECT 2.215 1.095 2.565 3.175 ;
        RECT 2.775 1.095 3.125 3.175 ;
        RECT 3.335 1.095 3.685 3.175 ;
        RECT 3.895 1.095 4.245 3.175 ;
        RECT 4.455 1.095 4.805 3.175 ;
        RECT 5.015 1.095 5.365 3.175 ;
        RECT 5.575 1.095 5.925 3.175 ;
        RECT 6.135 1.095 6.485 3.175 ;
        RECT 1.095 13.175 1.445 15.255 ;
        RECT 1.655 13.175 2.005 15.255 ;
        RECT 2.215 13.175 2.565 15.255 ;
        RECT 2.775 13.175 3.125 15.255 ;
        RECT 3.335 13.175 3.685 15.255 ;
        RECT 3.895 13.175 4.245 15.255 ;
        RECT 4.455 13.175 4.805 15.255 ;
        RECT 5.015 13.175 5.365 15.255 ;
        RECT 5.575 13.175 5.925 15.255 ;
        RECT 6.135 13.175 6.485 15.255 ;
        RECT 0.125 15.935 7.455 16.225 ;
      LAYER met1 ;
        RECT 0.125 0.415 0.415 1.095 ;
        RECT 7.165 0.415 7.455 1.095 ;
        RECT 0.125 1.095 1.445 3.175 ;
        RECT 6.135 1.095 7.455 3.175 ;
        RECT 0.125 3.175 0.415 13.175 ;
        RECT 7.165 3.175 7.455 13.175 ;
        RECT 0.125 13.175 1.445 15.255 ;
        RECT 6.135 13.175 7.455 15.255 ;
        RECT 0.125 15.255 0.415 15.935 ;
        RECT 7.165 15.255 7.455 15.935 ;
        RECT 0.125 15.935 7.455 16.225 ;
  END
END res_string

END LIBRARY
