VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO guard_ring_n
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.940 BY 4.940 ;
  PIN ring
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 4.760 0.470 ;
    END
  END ring
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 4.940 4.940 ;
      LAYER met1 ;
        RECT 0.180 0.470 0.470 0.890 ;
        RECT 4.470 0.470 4.760 0.890 ;
        RECT 0.000 0.890 4.940 4.940 ;
  END
END guard_ring_n

END LIBRARY
