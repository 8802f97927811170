VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO guard_ring_max
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 300.830 BY 300.830 ;
  PIN ring
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 300.705 0.415 ;
    END
  END ring
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 300.830 300.830 ;
      LAYER met1 ;
        RECT 0.125 0.415 0.415 0.835 ;
        RECT 300.415 0.415 300.705 0.835 ;
        RECT 0.000 0.835 300.830 300.830 ;
  END
END guard_ring_max

END LIBRARY
