VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO triode_unit
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 16.190 BY 3.250 ;
  PIN d
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 15.090 2.275 15.380 2.565 ;
    END
  END d
  PIN g
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.810 2.275 1.100 2.565 ;
    END
  END g
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.810 0.685 1.100 0.975 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 16.065 0.415 ;
    END
  END b
  OBS
      LAYER li1 ;
        RECT 0.125 0.125 16.065 0.415 ;
        RECT 0.125 0.415 0.415 2.835 ;
        RECT 15.775 0.415 16.065 2.835 ;
        RECT 0.870 1.330 1.040 1.660 ;
        RECT 15.150 1.330 15.320 1.660 ;
        RECT 0.790 1.935 15.095 2.105 ;
        RECT 0.125 2.835 16.065 3.125 ;
      LAYER met1 ;
        RECT 0.125 0.415 0.415 2.835 ;
        RECT 15.775 0.415 16.065 2.835 ;
        RECT 0.810 0.975 1.100 1.610 ;
        RECT 15.090 1.380 15.380 2.275 ;
        RECT 0.810 1.905 1.100 2.275 ;
        RECT 0.125 2.835 16.065 3.125 ;
  END
END triode_unit

END LIBRARY
