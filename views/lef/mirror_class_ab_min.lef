VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_class_ab_min
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 57.185 BY 50.135 ;
  PIN in
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 26.260 56.590 26.660 ;
    END
  END in
  PIN gn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 8.490 56.590 8.890 ;
    END
  END gn
  PIN gp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 44.135 56.590 44.535 ;
    END
  END gp
  PIN out
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 16.190 56.590 16.590 ;
    END
  END out
  PIN sel
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 17.590 56.590 17.990 ;
    END
  END sel
  PIN cn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 26.960 56.590 27.360 ;
    END
  END cn
  PIN cp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 31.160 56.590 31.560 ;
    END
  END cp
  PIN vdd
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.475 35.255 8.765 42.540 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.465 0.415 8.755 6.895 ;
    END
  END vss
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 57.185 50.135 ;
      LAYER met1 ;
        RECT 9.045 0.000 57.185 7.315 ;
        RECT 8.465 0.125 9.045 0.415 ;
        RECT 8.465 6.895 9.045 7.185 ;
        RECT 8.465 7.185 8.755 7.315 ;
        RECT 0.000 7.315 57.185 34.835 ;
        RECT 9.090 34.835 57.185 42.960 ;
        RECT 8.475 34.965 9.090 35.255 ;
        RECT 8.475 42.540 9.090 42.830 ;
        RECT 0.000 42.960 57.185 50.135 ;
      LAYER met2 ;
        RECT 0.000 0.000 57.185 8.190 ;
        RECT 57.010 8.190 57.185 50.135 ;
        RECT 0.000 9.190 57.010 15.890 ;
        RECT 0.000 16.890 57.010 17.290 ;
        RECT 0.000 18.410 57.010 25.840 ;
        RECT 0.000 27.660 57.010 30.860 ;
        RECT 0.000 31.860 57.010 43.835 ;
        RECT 0.000 44.835 57.010 50.135 ;
      LAYER met3 ;
        RECT 0.000 0.000 57.185 50.135 ;
  END
END mirror_class_ab_min

END LIBRARY
