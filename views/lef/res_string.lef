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
        RECT 0.000 0.000 18.180 218.350 ;
      LAYER met1 ;
        RECT 0.125 0.415 0.415 0.835 ;
        RECT 17.765 0.415 18.055 0.835 ;
        RECT 0.000 0.835 18.180 218.350 ;
      LAYER met2 ;
        RECT 0.000 0.835 18.180 1.555 ;
        RECT 0.000 1.555 2.870 2.715 ;
        RECT 3.970 1.555 5.300 2.715 ;
        RECT 6.400 1.555 8.540 2.715 ;
        RECT 9.640 1.555 11.780 2.715 ;
        RECT 12.880 1.555 14.210 2.715 ;
        RECT 15.310 1.555 18.180 216.795 ;
        RECT 0.000 2.715 14.500 215.635 ;
        RECT 14.500 2.715 15.310 216.795 ;
        RECT 0.000 215.635 3.680 216.795 ;
        RECT 4.780 215.635 6.920 216.795 ;
        RECT 8.020 215.635 10.160 216.795 ;
        RECT 11.260 215.635 13.400 216.795 ;
        RECT 0.000 216.795 18.180 218.350 ;
  END
END res_string

END LIBRARY
