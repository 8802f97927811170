VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO triode_unit_f3
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.250 BY 3.750 ;
  PIN d
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.590 2.775 3.440 3.065 ;
    END
  END d
  PIN g
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.810 2.775 1.100 3.065 ;
    END
  END g
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.810 0.685 2.660 0.975 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 4.125 0.415 ;
    END
  END b
  OBS
      LAYER li1 ;
        RECT 0.125 0.125 4.125 0.415 ;
        RECT 0.125 0.415 0.415 3.335 ;
        RECT 3.835 0.415 4.125 3.335 ;
        RECT 0.870 1.240 1.040 2.250 ;
        RECT 1.650 1.240 1.820 2.250 ;
        RECT 2.430 1.240 2.600 2.250 ;
        RECT 3.210 1.240 3.380 2.250 ;
        RECT 0.790 2.435 3.155 2.605 ;
        RECT 0.125 3.335 4.125 3.625 ;
      LAYER met1 ;
        RECT 0.125 0.415 0.415 3.335 ;
        RECT 3.835 0.415 4.125 3.335 ;
        RECT 0.810 0.975 1.100 2.040 ;
        RECT 2.370 0.975 2.660 2.040 ;
        RECT 1.590 1.450 1.880 2.775 ;
        RECT 3.150 1.450 3.440 2.775 ;
        RECT 0.810 2.405 1.100 2.775 ;
        RECT 0.125 3.335 4.125 3.625 ;
  END
END triode_unit_f3

END LIBRARY
