VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO triode_unit_p_f2
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.580 BY 4.905 ;
  PIN d
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.145 3.875 2.435 4.165 ;
    END
  END d
  PIN g
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.865 3.875 1.155 4.165 ;
    END
  END g
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.865 0.740 3.715 1.030 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 4.400 0.470 ;
    END
  END b
  OBS
      LAYER li1 ;
        RECT 0.180 0.180 4.400 0.470 ;
        RECT 0.180 0.470 0.470 4.435 ;
        RECT 4.110 0.470 4.400 4.435 ;
        RECT 0.925 1.285 1.095 3.315 ;
        RECT 2.205 1.285 2.375 3.315 ;
        RECT 3.485 1.285 3.655 3.315 ;
        RECT 0.845 3.535 3.430 3.705 ;
        RECT 0.180 4.435 4.400 4.725 ;
      LAYER met1 ;
        RECT 0.180 0.470 0.470 4.435 ;
        RECT 4.110 0.470 4.400 4.435 ;
        RECT 0.865 1.030 1.155 3.135 ;
        RECT 3.425 1.030 3.715 3.135 ;
        RECT 2.145 1.465 2.435 3.875 ;
        RECT 0.865 3.505 1.155 3.875 ;
        RECT 0.180 4.435 4.400 4.725 ;
  END
END triode_unit_p_f2

END LIBRARY
