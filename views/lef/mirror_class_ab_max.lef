VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_class_ab_max
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 883.685 BY 88.455 ;
  PIN in
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 45.420 883.090 45.820 ;
    END
  END in
  PIN gn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 18.070 883.090 18.470 ;
    END
  END gn
  PIN gp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 82.455 883.090 82.855 ;
    END
  END gp
  PIN out
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 25.770 883.090 26.170 ;
    END
  END out
  PIN sel
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 27.170 883.090 27.570 ;
    END
  END sel
  PIN cn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 46.120 883.090 46.520 ;
    END
  END cn
  PIN cp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 50.320 883.090 50.720 ;
    END
  END cp
  PIN vdd
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.475 54.415 8.765 80.860 ;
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
        RECT 0.000 0.000 883.685 88.455 ;
      LAYER met1 ;
        RECT 9.045 0.000 883.685 16.895 ;
        RECT 8.465 0.125 9.045 0.415 ;
        RECT 8.465 16.475 9.045 16.765 ;
        RECT 8.465 16.765 8.755 16.895 ;
        RECT 0.000 16.895 883.685 53.995 ;
        RECT 9.090 53.995 883.685 81.280 ;
        RECT 8.475 54.125 9.090 54.415 ;
        RECT 8.475 80.860 9.090 81.150 ;
        RECT 0.000 81.280 883.685 88.455 ;
      LAYER met2 ;
        RECT 0.000 0.000 883.685 17.770 ;
        RECT 883.510 17.770 883.685 88.455 ;
        RECT 0.000 18.770 883.510 25.470 ;
        RECT 0.000 26.470 883.510 26.870 ;
        RECT 0.000 27.990 883.510 45.000 ;
        RECT 0.000 46.820 883.510 50.020 ;
        RECT 0.000 51.020 883.510 82.155 ;
        RECT 0.000 83.155 883.510 88.455 ;
      LAYER met3 ;
        RECT 0.000 0.000 883.685 88.455 ;
  END
END mirror_class_ab_max

END LIBRARY
