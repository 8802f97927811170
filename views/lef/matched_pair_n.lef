VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO matched_pair_n
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 351.180 BY 28.540 ;
  PIN d1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 9.545 15.365 341.635 15.695 ;
    END
  END d1
  PIN d2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 9.545 12.845 341.635 13.175 ;
    END
  END d2
  PIN g1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 9.545 14.735 341.635 15.065 ;
    END
  END g1
  PIN g2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 9.545 13.475 341.635 13.805 ;
    END
  END g2
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 9.545 14.105 341.635 14.435 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 351.055 0.415 ;
    END
  END b
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 351.180 28.540 ;
      LAYER met1 ;
        RECT 0.125 0.415 0.415 0.685 ;
        RECT 350.765 0.415 351.055 0.685 ;
        RECT 0.000 0.685 351.180 28.540 ;
      LAYER met2 ;
        RECT 0.000 0.000 351.180 28.540 ;
      LAYER met3 ;
        RECT 0.000 0.000 351.180 12.145 ;
        RECT 0.000 12.145 8.845 16.395 ;
        RECT 342.335 12.145 351.180 28.540 ;
        RECT 0.000 16.395 342.335 28.540 ;
  END
END matched_pair_n

END LIBRARY
