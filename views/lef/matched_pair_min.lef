VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO matched_pair_min
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.990 BY 10.010 ;
  PIN d1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.725 6.100 9.265 6.430 ;
    END
  END d1
  PIN d2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.725 3.580 9.265 3.910 ;
    END
  END d2
  PIN g1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.725 5.470 9.265 5.800 ;
    END
  END g1
  PIN g2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.725 4.210 9.265 4.540 ;
    END
  END g2
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.725 4.840 9.265 5.170 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 12.810 0.470 ;
    END
  END b
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 12.990 10.010 ;
      LAYER met1 ;
        RECT 0.180 0.470 0.470 0.775 ;
        RECT 12.520 0.470 12.810 0.775 ;
        RECT 0.000 0.775 12.990 10.010 ;
      LAYER met2 ;
        RECT 0.000 0.000 12.990 10.010 ;
      LAYER met3 ;
        RECT 0.000 0.000 12.990 2.880 ;
        RECT 0.000 2.880 3.025 7.130 ;
        RECT 9.965 2.880 12.990 10.010 ;
        RECT 0.000 7.130 9.965 10.010 ;
  END
END matched_pair_min

END LIBRARY
