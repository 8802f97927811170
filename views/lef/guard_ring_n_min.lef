VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO guard_ring_n_min
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.570 BY 1.570 ;
  PIN ring
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 1.390 0.470 ;
    END
  END ring
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 1.570 1.570 ;
      LAYER met1 ;
        RECT 0.180 0.470 0.470 0.890 ;
        RECT 1.100 0.470 1.390 0.890 ;
        RECT 0.000 0.890 1.570 1.570 ;
  END
END guard_ring_n_min

END LIBRARY
