VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO res_string
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 18.180 BY 218.350 ;
  PIN a
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.290 1.975 3.550 2.295 ;
    END
  END a
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 14.630 1.975 14.890 2.295 ;
    END
  END b
  PIN t1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 4.100 216.055 4.360 216.375 ;
    END
  END t1
  PIN t2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.720 1.975 5.980 2.295 ;
    END
  END t2
  PIN t3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 7.340 216.055 7.600 216.375 ;
    END
  END t3
  PIN t4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 8.960 1.975 9.220 2.295 ;
    END
  END t4
  PIN t5
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 10.580 216.055 10.840 216.375 ;
    END
  END t5
  PIN t6
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 12.200 1.975 12.460 2.295 ;
    END
  END t6
  PIN t7
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 13.820 216.055 14.080 216.375 ;
    END
  END t7
  PIN sub
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 18.055 0.415 ;
    END
  END sub
  OBS
      LAYER li1 ;
        RECT 0.125 0.125 18.055 0.415 ;
        RECT 0.125 0.415 0.415 217.935 ;
        RECT 17.765 0.415 18.055 217.935 ;
        RECT 1.095 1.095 2.505 3.175 ;
        RECT 2.715 1.095 4.125 3.175 ;
        RECT 4.335 1.095 5.745 3.175 ;
        RECT 5.955 1.095 7.365 3.175 ;
        RECT 7.575 1.095 8.985 3.175 ;
        RECT 9.195 1.095 10.605 3.175 ;
        RECT 10.815 1.095 12.225 3.175 ;
        RECT 12.435 1.095 13.845 3.175 ;
        RECT 14.055 1.095 15.465 3.175 ;
        RECT 15.675 1.095 17.085 3.175 ;
        RECT 1.095 215.175 2.505 217.255 ;
        RECT 2.715 215.175 4.125 217.255 ;
        RECT 4.335 215.175 5.745 217.255 ;
        RECT 5.955 215.175 7.365 217.255 ;
        RECT 7.575 215.175 8.985 217.255 ;
        RECT 9.195 215.175 10.605 217.255 ;
        RECT 10.815 215.175 12.225 217.255 ;
        RECT 12.435 215.175 13.845 217.255 ;
        RECT 14.055 215.175 15.465 217.255 ;
        RECT 15.675 215.175 17.085 217.255 ;
        RECT 0.125 217.935 18.055 218.225 ;
      LAYER met1 ;
        RECT 0.125 0.415 0.415 1.095 ;
        RECT 17.765 0.415 18.055 1.095 ;
        RECT 0.125 1.095 2.505 3.175 ;
        RECT 2.715 1.095 4.125 3.175 ;
        RECT 4.335 1.095 7.365 3.175 ;
        RECT 7.575 1.095 10.605 3.175 ;
        RECT 10.815 1.095 13.845 3.175 ;
        RECT 14.055 1.095 15.465 3.175 ;
        RECT 15.675 1.095 18.055 3.175 ;
        RECT 0.125 3.175 0.415 215.175 ;
        RECT 17.765 3.175 18.055 215.175 ;
        RECT 0.125 215.175 2.505 217.255 ;
        RECT 2.715 215.175 5.745 217.255 ;
        RECT 5.955 215.175 8.985 217.255 ;
        RECT 9.195 215.175 12.225 217.255 ;
        RECT 12.435 215.175 15.465 217.255 ;
        RECT 15.675 215.175 18.055 217.255 ;
        RECT 0.125 217.255 0.415 217.935 ;
        RECT 17.765 217.255 18.055 217.935 ;
        RECT 0.125 217.935 18.055 218.225 ;
  END
END res_string

END LIBRARY
