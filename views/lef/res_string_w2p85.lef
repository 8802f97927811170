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
        RECT 0.000 0.000 17.280 11.350 ;
      LAYER met1 ;
        RECT 0.125 0.415 0.415 0.835 ;
        RECT 16.865 0.415 17.155 0.835 ;
        RECT 0.000 0.835 17.280 11.350 ;
      LAYER met2 ;
        RECT 0.000 0.835 17.280 1.555 ;
        RECT 0.000 1.555 5.030 2.715 ;
        RECT 6.130 1.555 9.620 2.715 ;
        RECT 10.720 1.555 17.280 8.635 ;
        RECT 0.000 2.715 10.720 8.635 ;
        RECT 0.000 8.635 6.560 9.795 ;
        RECT 7.660 8.635 11.150 9.795 ;
        RECT 12.250 8.635 17.280 11.350 ;
        RECT 0.000 9.795 12.250 11.350 ;
  END
END res_string_w2p85

END LIBRARY
