VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO guard_ring_n_max
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 300.940 BY 300.940 ;
  PIN ring
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 300.760 0.470 ;
    END
  END ring
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 300.940 300.940 ;
      LAYER met1 ;
        RECT 0.180 0.470 0.470 0.890 ;
        RECT 300.470 0.470 300.760 0.890 ;
        RECT 0.000 0.890 300.940 300.940 ;
  END
END guard_ring_n_max

END LIBRARY
