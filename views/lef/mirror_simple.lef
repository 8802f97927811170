VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_simple
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 104.410 BY 11.850 ;
  PIN in
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 10.750 103.860 11.150 ;
    END
  END in
  PIN out
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 11.450 103.860 11.850 ;
    END
  END out
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.000 103.860 0.400 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.275 1.295 0.565 9.855 ;
    END
  END b
  OBS
      LAYER li1 ;
        RECT 0.275 1.005 104.285 1.295 ;
        RECT 0.275 1.295 0.565 9.855 ;
        RECT 103.995 1.295 104.285 9.855 ;
        RECT 0.915 2.170 1.085 2.500 ;
        RECT 17.195 2.170 17.365 2.500 ;
        RECT 18.175 2.170 18.345 2.500 ;
        RECT 34.455 2.170 34.625 2.500 ;
        RECT 35.435 2.170 35.605 2.500 ;
        RECT 51.715 2.170 51.885 2.500 ;
        RECT 52.695 2.170 52.865 2.500 ;
        RECT 68.975 2.170 69.145 2.500 ;
        RECT 69.955 2.170 70.125 2.500 ;
        RECT 86.235 2.170 86.405 2.500 ;
        RECT 87.215 2.170 87.385 2.500 ;
        RECT 103.495 2.170 103.665 2.500 ;
        RECT 0.835 2.735 17.140 2.905 ;
        RECT 18.095 2.735 34.400 2.905 ;
        RECT 35.355 2.735 51.660 2.905 ;
        RECT 52.615 2.735 68.920 2.905 ;
        RECT 69.875 2.735 86.180 2.905 ;
        RECT 87.135 2.735 103.440 2.905 ;
        RECT 0.915 4.260 1.085 6.630 ;
        RECT 17.195 4.260 17.365 6.630 ;
        RECT 18.175 4.260 18.345 6.630 ;
        RECT 34.455 4.260 34.625 6.630 ;
        RECT 35.435 4.260 35.605 6.630 ;
        RECT 51.715 4.260 51.885 6.630 ;
        RECT 52.695 4.260 52.865 6.630 ;
        RECT 68.975 4.260 69.145 6.630 ;
        RECT 69.955 4.260 70.125 6.630 ;
        RECT 86.235 4.260 86.405 6.630 ;
        RECT 87.215 4.260 87.385 6.630 ;
        RECT 103.495 4.260 103.665 6.630 ;
        RECT 0.835 6.885 17.140 7.055 ;
        RECT 18.095 6.885 34.400 7.055 ;
        RECT 35.355 6.885 51.660 7.055 ;
        RECT 52.615 6.885 68.920 7.055 ;
        RECT 69.875 6.885 86.180 7.055 ;
        RECT 87.135 6.885 103.440 7.055 ;
        RECT 0.915 8.390 1.085 8.720 ;
        RECT 17.195 8.390 17.365 8.720 ;
        RECT 18.175 8.390 18.345 8.720 ;
        RECT 34.455 8.390 34.625 8.720 ;
        RECT 35.435 8.390 35.605 8.720 ;
        RECT 51.715 8.390 51.885 8.720 ;
        RECT 52.695 8.390 52.865 8.720 ;
        RECT 68.975 8.390 69.145 8.720 ;
        RECT 69.955 8.390 70.125 8.720 ;
        RECT 86.235 8.390 86.405 8.720 ;
        RECT 87.215 8.390 87.385 8.720 ;
        RECT 103.495 8.390 103.665 8.720 ;
        RECT 0.835 8.955 17.140 9.125 ;
        RECT 18.095 8.955 34.400 9.125 ;
        RECT 35.355 8.955 51.660 9.125 ;
        RECT 52.615 8.955 68.920 9.125 ;
        RECT 69.875 8.955 86.180 9.125 ;
        RECT 87.135 8.955 103.440 9.125 ;
        RECT 0.275 9.855 104.285 10.145 ;
      LAYER met1 ;
        RECT 0.275 1.005 104.285 1.295 ;
        RECT 103.995 1.295 104.285 9.855 ;
        RECT 0.855 1.565 1.145 2.450 ;
        RECT 18.115 1.565 18.405 2.450 ;
        RECT 35.375 1.565 35.665 2.450 ;
        RECT 52.635 1.565 52.925 2.450 ;
        RECT 69.895 1.565 70.185 2.450 ;
        RECT 87.155 1.565 87.445 2.450 ;
        RECT 17.135 2.220 17.425 3.365 ;
        RECT 34.395 2.220 34.685 3.365 ;
        RECT 51.655 2.220 51.945 3.365 ;
        RECT 68.915 2.220 69.205 3.365 ;
        RECT 86.175 2.220 86.465 3.365 ;
        RECT 103.435 2.220 103.725 3.365 ;
        RECT 0.855 2.705 1.145 3.365 ;
        RECT 18.115 2.705 18.405 3.365 ;
        RECT 35.375 2.705 35.665 3.365 ;
        RECT 52.635 2.705 52.925 3.365 ;
        RECT 69.895 2.705 70.185 3.365 ;
        RECT 87.155 2.705 87.445 3.365 ;
        RECT 0.855 3.635 1.145 6.460 ;
        RECT 18.115 3.635 18.405 6.460 ;
        RECT 35.375 3.635 35.665 6.460 ;
        RECT 52.635 3.635 52.925 6.460 ;
        RECT 69.895 3.635 70.185 6.460 ;
        RECT 87.155 3.635 87.445 6.460 ;
        RECT 17.135 4.430 17.425 7.515 ;
        RECT 34.395 4.430 34.685 7.515 ;
        RECT 51.655 4.430 51.945 7.515 ;
        RECT 68.915 4.430 69.205 7.515 ;
        RECT 86.175 4.430 86.465 7.515 ;
        RECT 103.435 4.430 103.725 7.515 ;
        RECT 0.855 6.855 1.145 7.515 ;
        RECT 18.115 6.855 18.405 7.515 ;
        RECT 35.375 6.855 35.665 7.515 ;
        RECT 52.635 6.855 52.925 7.515 ;
        RECT 69.895 6.855 70.185 7.515 ;
        RECT 87.155 6.855 87.445 7.515 ;
        RECT 0.855 7.785 1.145 8.670 ;
        RECT 18.115 7.785 18.405 8.670 ;
        RECT 35.375 7.785 35.665 8.670 ;
        RECT 52.635 7.785 52.925 8.670 ;
        RECT 69.895 7.785 70.185 8.670 ;
        RECT 87.155 7.785 87.445 8.670 ;
        RECT 17.135 8.440 17.425 9.585 ;
        RECT 34.395 8.440 34.685 9.585 ;
        RECT 51.655 8.440 51.945 9.585 ;
        RECT 68.915 8.440 69.205 9.585 ;
        RECT 86.175 8.440 86.465 9.585 ;
        RECT 103.435 8.440 103.725 9.585 ;
        RECT 0.855 8.925 1.145 9.585 ;
        RECT 18.115 8.925 18.405 9.585 ;
        RECT 35.375 8.925 35.665 9.585 ;
        RECT 52.635 8.925 52.925 9.585 ;
        RECT 69.895 8.925 70.185 9.585 ;
        RECT 87.155 8.925 87.445 9.585 ;
        RECT 0.275 9.855 104.285 10.145 ;
      LAYER met2 ;
        RECT 18.130 0.990 18.390 3.045 ;
        RECT 35.390 0.990 35.650 3.045 ;
        RECT 52.650 0.990 52.910 3.045 ;
        RECT 69.910 0.990 70.170 3.045 ;
        RECT 0.870 1.565 1.130 3.045 ;
        RECT 87.170 1.565 87.430 3.045 ;
        RECT 0.290 3.045 17.410 3.365 ;
        RECT 18.130 3.045 34.670 3.365 ;
        RECT 35.390 3.045 51.930 3.365 ;
        RECT 52.650 3.045 69.190 3.365 ;
        RECT 69.910 3.045 86.450 3.365 ;
        RECT 87.170 3.045 104.270 3.365 ;
        RECT 18.075 3.610 18.445 3.980 ;
        RECT 35.335 3.610 35.705 3.980 ;
        RECT 52.595 3.610 52.965 3.980 ;
        RECT 69.855 3.610 70.225 3.980 ;
        RECT 0.870 3.635 1.130 7.195 ;
        RECT 87.170 3.635 87.430 7.195 ;
        RECT 18.075 7.170 18.445 7.540 ;
        RECT 34.355 7.170 34.725 7.540 ;
        RECT 35.335 7.170 35.705 7.540 ;
        RECT 51.615 7.170 51.985 7.540 ;
        RECT 52.595 7.170 52.965 7.540 ;
        RECT 68.875 7.170 69.245 7.540 ;
        RECT 69.855 7.170 70.225 7.540 ;
        RECT 86.135 7.170 86.505 7.540 ;
        RECT 0.290 7.195 17.410 7.515 ;
        RECT 87.170 7.195 104.270 7.515 ;
        RECT 0.870 7.785 1.130 9.265 ;
        RECT 18.130 7.785 18.390 9.265 ;
        RECT 35.390 7.785 35.650 9.265 ;
        RECT 52.650 7.785 52.910 9.265 ;
        RECT 69.910 7.785 70.170 9.265 ;
        RECT 87.170 7.785 87.430 9.265 ;
        RECT 0.290 9.265 17.410 9.585 ;
        RECT 18.130 9.265 34.670 9.585 ;
        RECT 35.390 9.265 51.930 9.585 ;
        RECT 52.650 9.265 69.190 9.585 ;
        RECT 69.910 9.265 86.450 9.585 ;
        RECT 87.170 9.265 104.270 9.585 ;
        RECT 18.130 9.585 18.390 10.160 ;
        RECT 35.390 9.585 35.650 10.160 ;
        RECT 52.650 9.585 52.910 10.160 ;
        RECT 69.910 9.585 70.170 10.160 ;
      LAYER met3 ;
        RECT 18.095 0.035 18.425 3.960 ;
        RECT 35.355 0.035 35.685 3.960 ;
        RECT 52.615 0.035 52.945 3.960 ;
        RECT 69.875 0.035 70.205 3.960 ;
        RECT 18.095 7.190 18.425 11.115 ;
        RECT 34.375 7.190 34.705 11.115 ;
        RECT 35.355 7.190 35.685 11.115 ;
        RECT 51.635 7.190 51.965 11.815 ;
        RECT 52.615 7.190 52.945 11.115 ;
        RECT 68.895 7.190 69.225 11.815 ;
        RECT 69.875 7.190 70.205 11.115 ;
        RECT 86.155 7.190 86.485 11.115 ;
  END
END mirror_simple

END LIBRARY
