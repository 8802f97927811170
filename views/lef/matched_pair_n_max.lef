VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO matched_pair_n_max
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 1341.900 BY 30.540 ;
  PIN d1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 21.545 16.365 1320.355 16.695 ;
    END
  END d1
  PIN d2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 21.545 13.845 1320.355 14.175 ;
    END
  END d2
  PIN g1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 21.545 15.735 1320.355 16.065 ;
    END
  END g1
  PIN g2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 21.545 14.475 1320.355 14.805 ;
    END
  END g2
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 21.545 15.105 1320.355 15.435 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 1341.775 0.415 ;
    END
  END b
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 1341.900 30.540 ;
      LAYER met1 ;
        RECT 0.125 0.415 0.415 0.685 ;
        RECT 1341.485 0.415 1341.775 0.685 ;
        RECT 0.000 0.685 1341.900 30.540 ;
      LAYER met2 ;
        RECT 0.000 0.000 1341.900 30.540 ;
      LAYER met3 ;
        RECT 0.000 0.000 1341.900 13.145 ;
        RECT 0.000 13.145 20.845 17.395 ;
        RECT 1321.055 13.145 1341.900 30.540 ;
        RECT 0.000 17.395 1321.055 30.540 ;
  END
END matched_pair_n_max

END LIBRARY
