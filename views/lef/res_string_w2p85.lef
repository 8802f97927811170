VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO res_string_w2p85
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 17.280 BY 11.350 ;
  PIN a
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.450 1.975 5.710 2.295 ;
    END
  END a
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 11.570 9.055 11.830 9.375 ;
    END
  END b
  PIN t1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 6.980 9.055 7.240 9.375 ;
    END
  END t1
  PIN t2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 10.040 1.975 10.300 2.295 ;
    END
  END t2
  PIN sub
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 17.155 0.415 ;
    END
  END sub
  OBS
      LAYER li1 ;
        RECT 0.125 0.125 17.155 0.415 ;
        RECT 0.125 0.415 0.415 10.935 ;
        RECT 16.865 0.415 17.155 10.935 ;
        RECT 1.095 1.095 3.945 3.175 ;
        RECT 4.155 1.095 7.005 3.175 ;
        RECT 7.215 1.095 10.065 3.175 ;
        RECT 10.275 1.095 13.125 3.175 ;
        RECT 13.335 1.095 16.185 3.175 ;
        RECT 1.095 8.175 3.945 10.255 ;
        RECT 4.155 8.175 7.005 10.255 ;
        RECT 7.215 8.175 10.065 10.255 ;
        RECT 10.275 8.175 13.125 10.255 ;
        RECT 13.335 8.175 16.185 10.255 ;
        RECT 0.125 10.935 17.155 11.225 ;
      LAYER met1 ;
        RECT 0.125 0.415 0.415 1.095 ;
        RECT 16.865 0.415 17.155 1.095 ;
        RECT 0.125 1.095 3.945 3.175 ;
        RECT 4.155 1.095 7.005 3.175 ;
        RECT 7.215 1.095 13.125 3.175 ;
        RECT 13.335 1.095 17.155 3.175 ;
        RECT 0.125 3.175 0.415 8.175 ;
        RECT 16.865 3.175 17.155 8.175 ;
        RECT 0.125 8.175 3.945 10.255 ;
        RECT 4.155 8.175 10.065 10.255 ;
        RECT 10.275 8.175 13.125 10.255 ;
        RECT 13.335 8.175 17.155 10.255 ;
        RECT 0.125 10.255 0.415 10.935 ;
        RECT 16.865 10.255 17.155 10.935 ;
        RECT 0.125 10.935 17.155 11.225 ;
  END
END res_string_w2p85

END LIBRARY
