VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_class_ab
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 380.440 BY 78.455 ;
  PIN in
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 45.420 379.890 45.820 ;
    END
  END in
  PIN gn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 18.070 379.890 18.470 ;
    END
  END gn
  PIN gp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 72.455 379.890 72.855 ;
    END
  END gp
  PIN out
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 25.770 379.890 26.170 ;
    END
  END out
  PIN sel
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 27.170 379.890 27.570 ;
    END
  END sel
  PIN cn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 46.120 379.890 46.520 ;
    END
  END cn
  PIN cp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 50.320 379.890 50.720 ;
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
        RECT 0.000 0.000 380.440 78.455 ;
      LAYER met1 ;
        RECT 9.045 0.000 380.440 16.895 ;
        RECT 8.465 0.125 9.045 0.415 ;
        RECT 8.465 16.475 9.045 16.765 ;
        RECT 8.465 16.765 8.755 16.895 ;
        RECT 0.000 16.895 380.440 53.995 ;
        RECT 9.090 53.995 380.440 71.280 ;
        RECT 8.475 54.125 9.090 54.415 ;
        RECT 8.475 70.860 9.090 71.150 ;
        RECT 0.000 71.280 380.440 78.455 ;
      LAYER met2 ;
        RECT 0.000 0.000 380.440 17.770 ;
        RECT 0.000 18.770 380.440 25.470 ;
        RECT 0.000 26.470 380.440 26.870 ;
        RECT 0.000 27.990 380.440 45.000 ;
        RECT 0.000 46.820 380.440 50.020 ;
        RECT 0.000 51.020 380.440 72.155 ;
        RECT 0.000 73.155 380.440 78.455 ;
      LAYER met3 ;
        RECT 0.000 0.000 380.440 78.455 ;
  END
END mirror_class_ab

END LIBRARY
