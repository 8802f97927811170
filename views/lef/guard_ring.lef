VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO guard_ring
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.830 BY 4.830 ;
  PIN ring
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 4.705 0.415 ;
    END
  END ring
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 4.830 4.830 ;
      LAYER met1 ;
        RECT 0.125 0.415 0.415 0.835 ;
        RECT 4.415 0.415 4.705 0.835 ;
        RECT 0.000 0.835 4.830 4.830 ;
  END
END guard_ring

END LIBRARY
