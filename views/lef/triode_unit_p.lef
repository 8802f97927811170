VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO triode_unit_p
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 16.300 BY 3.405 ;
  PIN d
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 15.145 2.375 15.435 2.665 ;
    END
  END d
  PIN g
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.865 2.375 1.155 2.665 ;
    END
  END g
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.865 0.740 1.155 1.030 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 16.120 0.470 ;
    END
  END b
  OBS
      LAYER li1 ;
        RECT 0.180 0.180 16.120 0.470 ;
        RECT 0.180 0.470 0.470 2.935 ;
        RECT 15.830 0.470 16.120 2.935 ;
        RECT 0.925 1.385 1.095 1.715 ;
        RECT 15.205 1.385 15.375 1.715 ;
        RECT 0.845 2.035 15.150 2.205 ;
        RECT 0.180 2.935 16.120 3.225 ;
      LAYER met1 ;
        RECT 0.180 0.470 0.470 2.935 ;
        RECT 15.830 0.470 16.120 2.935 ;
        RECT 0.865 1.030 1.155 1.665 ;
        RECT 15.145 1.435 15.435 2.375 ;
        RECT 0.865 2.005 1.155 2.375 ;
        RECT 0.180 2.935 16.120 3.225 ;
  END
END triode_unit_p

END LIBRARY
