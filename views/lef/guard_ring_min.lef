VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO guard_ring_min
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.460 BY 1.460 ;
  PIN ring
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 1.335 0.415 ;
    END
  END ring
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 1.460 1.460 ;
      LAYER met1 ;
        RECT 0.125 0.415 0.415 0.835 ;
        RECT 1.045 0.415 1.335 0.835 ;
        RECT 0.000 0.835 1.460 1.460 ;
  END
END guard_ring_min

END LIBRARY
