VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_class_ab
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 382.700 BY 78.455 ;
  PIN in
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 45.420 382.150 45.820 ;
    END
  END in
  PIN gn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 18.070 382.150 18.470 ;
    END
  END gn
  PIN gp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 72.455 382.150 72.855 ;
    END
  END gp
  PIN out
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 25.770 382.150 26.170 ;
    END
  END out
  PIN sel
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 27.170 382.150 27.570 ;
    END
  END sel
  PIN cn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 46.120 382.150 46.520 ;
    END
  END cn
  PIN cp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 50.320 382.150 50.720 ;
    END
  END cp
  PIN vdd
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.475 54.415 8.765 70.860 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.465 0.415 8.755 16.475 ;
    END
  END vss
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 382.700 78.455 ;
      LAYER met1 ;
        RECT 9.045 0.000 382.700 16.895 ;
        RECT 8.465 0.125 9.045 0.415 ;
        RECT 8.465 16.475 9.045 16.765 ;
        RECT 8.465 16.765 8.755 16.895 ;
        RECT 0.000 16.895 382.700 53.995 ;
        RECT 9.090 53.995 382.700 71.280 ;
        RECT 8.475 54.125 9.090 54.415 ;
        RECT 8.475 70.860 9.090 71.150 ;
        RECT 0.000 71.280 382.700 78.455 ;
      LAYER met2 ;
        RECT 0.000 0.000 382.700 17.770 ;
        RECT 0.000 18.770 382.700 25.470 ;
        RECT 0.000 26.470 382.700 26.870 ;
        RECT 0.000 27.990 382.700 45.000 ;
        RECT 0.000 46.820 382.700 50.020 ;
        RECT 0.000 51.020 382.700 72.155 ;
        RECT 0.000 73.155 382.700 78.455 ;
      LAYER met3 ;
        RECT 0.000 0.000 382.700 78.455 ;
  END
END mirror_class_ab

END LIBRARY
