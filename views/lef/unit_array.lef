VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO unit_array
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 134.885 BY 32.850 ;
  PIN d
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.550 6.800 134.335 7.800 ;
    END
  END d
  PIN s1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.550 5.500 134.335 6.500 ;
    END
  END s1
  PIN s2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.550 4.200 134.335 5.200 ;
    END
  END s2
  PIN gon
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.550 3.500 134.335 3.900 ;
    END
  END gon
  PIN g0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.550 2.800 134.335 3.200 ;
    END
  END g0
  PIN g1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.550 2.100 134.335 2.500 ;
    END
  END g1
  PIN g2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.550 1.400 134.335 1.800 ;
    END
  END g2
  PIN g3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.550 0.700 134.335 1.100 ;
    END
  END g3
  PIN g4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.550 0.000 134.335 0.400 ;
    END
  END g4
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 8.515 0.415 32.435 ;
    END
  END b
  OBS
      LAYER li1 ;
        RECT 0.125 8.225 134.760 8.515 ;
        RECT 0.125 8.515 0.415 32.435 ;
        RECT 134.470 8.515 134.760 32.435 ;
        RECT 0.770 9.430 0.940 9.760 ;
        RECT 15.050 9.430 15.220 9.760 ;
        RECT 15.635 9.430 15.805 9.760 ;
        RECT 29.915 9.430 30.085 9.760 ;
        RECT 30.500 9.430 30.670 9.760 ;
        RECT 44.780 9.430 44.950 9.760 ;
        RECT 45.365 9.430 45.535 9.760 ;
        RECT 59.645 9.430 59.815 9.760 ;
        RECT 60.230 9.430 60.400 9.760 ;
        RECT 74.510 9.430 74.680 9.760 ;
        RECT 75.095 9.430 75.265 9.760 ;
        RECT 89.375 9.430 89.545 9.760 ;
        RECT 89.960 9.430 90.130 9.760 ;
        RECT 104.240 9.430 104.410 9.760 ;
        RECT 104.825 9.430 104.995 9.760 ;
        RECT 119.105 9.430 119.275 9.760 ;
        RECT 119.690 9.430 119.860 9.760 ;
        RECT 133.970 9.430 134.140 9.760 ;
        RECT 0.690 10.035 14.995 10.205 ;
        RECT 15.555 10.035 29.860 10.205 ;
        RECT 30.420 10.035 44.725 10.205 ;
        RECT 45.285 10.035 59.590 10.205 ;
        RECT 60.150 10.035 74.455 10.205 ;
        RECT 75.015 10.035 89.320 10.205 ;
        RECT 89.880 10.035 104.185 10.205 ;
        RECT 104.745 10.035 119.050 10.205 ;
        RECT 119.610 10.035 133.915 10.205 ;
        RECT 0.770 11.580 0.940 11.910 ;
        RECT 15.050 11.580 15.220 11.910 ;
        RECT 15.635 11.580 15.805 11.910 ;
        RECT 29.915 11.580 30.085 11.910 ;
        RECT 30.500 11.580 30.670 11.910 ;
        RECT 44.780 11.580 44.950 11.910 ;
        RECT 45.365 11.580 45.535 11.910 ;
        RECT 59.645 11.580 59.815 11.910 ;
        RECT 60.230 11.580 60.400 11.910 ;
        RECT 74.510 11.580 74.680 11.910 ;
        RECT 75.095 11.580 75.265 11.910 ;
        RECT 89.375 11.580 89.545 11.910 ;
        RECT 89.960 11.580 90.130 11.910 ;
        RECT 104.240 11.580 104.410 11.910 ;
        RECT 104.825 11.580 104.995 11.910 ;
        RECT 119.105 11.580 119.275 11.910 ;
        RECT 119.690 11.580 119.860 11.910 ;
        RECT 133.970 11.580 134.140 11.910 ;
        RECT 0.690 12.185 14.995 12.355 ;
        RECT 15.555 12.185 29.860 12.355 ;
        RECT 30.420 12.185 44.725 12.355 ;
        RECT 45.285 12.185 59.590 12.355 ;
        RECT 60.150 12.185 74.455 12.355 ;
        RECT 75.015 12.185 89.320 12.355 ;
        RECT 89.880 12.185 104.185 12.355 ;
        RECT 104.745 12.185 119.050 12.355 ;
        RECT 119.610 12.185 133.915 12.355 ;
        RECT 0.770 13.730 0.940 14.060 ;
        RECT 15.050 13.730 15.220 14.060 ;
        RECT 15.635 13.730 15.805 14.060 ;
        RECT 29.915 13.730 30.085 14.060 ;
        RECT 30.500 13.730 30.670 14.060 ;
        RECT 44.780 13.730 44.950 14.060 ;
        RECT 45.365 13.730 45.535 14.060 ;
        RECT 59.645 13.730 59.815 14.060 ;
        RECT 60.230 13.730 60.400 14.060 ;
        RECT 74.510 13.730 74.680 14.060 ;
        RECT 75.095 13.730 75.265 14.060 ;
        RECT 89.375 13.730 89.545 14.060 ;
        RECT 89.960 13.730 90.130 14.060 ;
        RECT 104.240 13.730 104.410 14.060 ;
        RECT 104.825 13.730 104.995 14.060 ;
        RECT 119.105 13.730 119.275 14.060 ;
        RECT 119.690 13.730 119.860 14.060 ;
        RECT 133.970 13.730 134.140 14.060 ;
        RECT 0.690 14.335 14.995 14.505 ;
        RECT 15.555 14.335 29.860 14.505 ;
        RECT 30.420 14.335 44.725 14.505 ;
        RECT 45.285 14.335 59.590 14.505 ;
        RECT 60.150 14.335 74.455 14.505 ;
        RECT 75.015 14.335 89.320 14.505 ;
        RECT 89.880 14.335 104.185 14.505 ;
        RECT 104.745 14.335 119.050 14.505 ;
        RECT 119.610 14.335 133.915 14.505 ;
        RECT 0.770 15.880 0.940 16.210 ;
        RECT 15.050 15.880 15.220 16.210 ;
        RECT 15.635 15.880 15.805 16.210 ;
        RECT 29.915 15.880 30.085 16.210 ;
        RECT 30.500 15.880 30.670 16.210 ;
        RECT 44.780 15.880 44.950 16.210 ;
        RECT 45.365 15.880 45.535 16.210 ;
        RECT 59.645 15.880 59.815 16.210 ;
        RECT 60.230 15.880 60.400 16.210 ;
        RECT 74.510 15.880 74.680 16.210 ;
        RECT 75.095 15.880 75.265 16.210 ;
        RECT 89.375 15.880 89.545 16.210 ;
        RECT 89.960 15.880 90.130 16.210 ;
        RECT 104.240 15.880 104.410 16.210 ;
        RECT 104.825 15.880 104.995 16.210 ;
        RECT 119.105 15.880 119.275 16.210 ;
        RECT 119.690 15.880 119.860 16.210 ;
        RECT 133.970 15.880 134.140 16.210 ;
        RECT 0.690 16.485 14.995 16.655 ;
        RECT 15.555 16.485 29.860 16.655 ;
        RECT 30.420 16.485 44.725 16.655 ;
        RECT 45.285 16.485 59.590 16.655 ;
        RECT 60.150 16.485 74.455 16.655 ;
        RECT 75.015 16.485 89.320 16.655 ;
        RECT 89.880 16.485 104.185 16.655 ;
        RECT 104.745 16.485 119.050 16.655 ;
        RECT 119.610 16.485 133.915 16.655 ;
        RECT 0.770 18.030 0.940 18.360 ;
        RECT 15.050 18.030 15.220 18.360 ;
        RECT 15.635 18.030 15.805 18.360 ;
        RECT 29.915 18.030 30.085 18.360 ;
        RECT 30.500 18.030 30.670 18.360 ;
        RECT 44.780 18.030 44.950 18.360 ;
        RECT 45.365 18.030 45.535 18.360 ;
        RECT 59.645 18.030 59.815 18.360 ;
        RECT 60.230 18.030 60.400 18.360 ;
        RECT 74.510 18.030 74.680 18.360 ;
        RECT 75.095 18.030 75.265 18.360 ;
        RECT 89.375 18.030 89.545 18.360 ;
        RECT 89.960 18.030 90.130 18.360 ;
        RECT 104.240 18.030 104.410 18.360 ;
        RECT 104.825 18.030 104.995 18.360 ;
        RECT 119.105 18.030 119.275 18.360 ;
        RECT 119.690 18.030 119.860 18.360 ;
        RECT 133.970 18.030 134.140 18.360 ;
        RECT 0.690 18.635 14.995 18.805 ;
        RECT 15.555 18.635 29.860 18.805 ;
        RECT 30.420 18.635 44.725 18.805 ;
        RECT 45.285 18.635 59.590 18.805 ;
        RECT 60.150 18.635 74.455 18.805 ;
        RECT 75.015 18.635 89.320 18.805 ;
        RECT 89.880 18.635 104.185 18.805 ;
        RECT 104.745 18.635 119.050 18.805 ;
        RECT 119.610 18.635 133.915 18.805 ;
        RECT 0.770 20.180 0.940 20.510 ;
        RECT 15.050 20.180 15.220 20.510 ;
        RECT 15.635 20.180 15.805 20.510 ;
        RECT 29.915 20.180 30.085 20.510 ;
        RECT 30.500 20.180 30.670 20.510 ;
        RECT 44.780 20.180 44.950 20.510 ;
        RECT 45.365 20.180 45.535 20.510 ;
        RECT 59.645 20.180 59.815 20.510 ;
        RECT 60.230 20.180 60.400 20.510 ;
        RECT 74.510 20.180 74.680 20.510 ;
        RECT 75.095 20.180 75.265 20.510 ;
        RECT 89.375 20.180 89.545 20.510 ;
        RECT 89.960 20.180 90.130 20.510 ;
        RECT 104.240 20.180 104.410 20.510 ;
        RECT 104.825 20.180 104.995 20.510 ;
        RECT 119.105 20.180 119.275 20.510 ;
        RECT 119.690 20.180 119.860 20.510 ;
        RECT 133.970 20.180 134.140 20.510 ;
        RECT 0.690 20.785 14.995 20.955 ;
        RECT 15.555 20.785 29.860 20.955 ;
        RECT 30.420 20.785 44.725 20.955 ;
        RECT 45.285 20.785 59.590 20.955 ;
        RECT 60.150 20.785 74.455 20.955 ;
        RECT 75.015 20.785 89.320 20.955 ;
        RECT 89.880 20.785 104.185 20.955 ;
        RECT 104.745 20.785 119.050 20.955 ;
        RECT 119.610 20.785 133.915 20.955 ;
        RECT 0.770 22.330 0.940 22.660 ;
        RECT 15.050 22.330 15.220 22.660 ;
        RECT 15.635 22.330 15.805 22.660 ;
        RECT 29.915 22.330 30.085 22.660 ;
        RECT 30.500 22.330 30.670 22.660 ;
        RECT 44.780 22.330 44.950 22.660 ;
        RECT 45.365 22.330 45.535 22.660 ;
        RECT 59.645 22.330 59.815 22.660 ;
        RECT 60.230 22.330 60.400 22.660 ;
        RECT 74.510 22.330 74.680 22.660 ;
        RECT 75.095 22.330 75.265 22.660 ;
        RECT 89.375 22.330 89.545 22.660 ;
        RECT 89.960 22.330 90.130 22.660 ;
        RECT 104.240 22.330 104.410 22.660 ;
        RECT 104.825 22.330 104.995 22.660 ;
        RECT 119.105 22.330 119.275 22.660 ;
        RECT 119.690 22.330 119.860 22.660 ;
        RECT 133.970 22.330 134.140 22.660 ;
        RECT 0.690 22.935 14.995 23.105 ;
        RECT 15.555 22.935 29.860 23.105 ;
        RECT 30.420 22.935 44.725 23.105 ;
        RECT 45.285 22.935 59.590 23.105 ;
        RECT 60.150 22.935 74.455 23.105 ;
        RECT 75.015 22.935 89.320 23.105 ;
        RECT 89.880 22.935 104.185 23.105 ;
        RECT 104.745 22.935 119.050 23.105 ;
        RECT 119.610 22.935 133.915 23.105 ;
        RECT 0.770 24.480 0.940 24.810 ;
        RECT 15.050 24.480 15.220 24.810 ;
        RECT 15.635 24.480 15.805 24.810 ;
        RECT 29.915 24.480 30.085 24.810 ;
        RECT 30.500 24.480 30.670 24.810 ;
        RECT 44.780 24.480 44.950 24.810 ;
        RECT 45.365 24.480 45.535 24.810 ;
        RECT 59.645 24.480 59.815 24.810 ;
        RECT 60.230 24.480 60.400 24.810 ;
        RECT 74.510 24.480 74.680 24.810 ;
        RECT 75.095 24.480 75.265 24.810 ;
        RECT 89.375 24.480 89.545 24.810 ;
        RECT 89.960 24.480 90.130 24.810 ;
        RECT 104.240 24.480 104.410 24.810 ;
        RECT 104.825 24.480 104.995 24.810 ;
        RECT 119.105 24.480 119.275 24.810 ;
        RECT 119.690 24.480 119.860 24.810 ;
        RECT 133.970 24.480 134.140 24.810 ;
        RECT 0.690 25.085 14.995 25.255 ;
        RECT 15.555 25.085 29.860 25.255 ;
        RECT 30.420 25.085 44.725 25.255 ;
        RECT 45.285 25.085 59.590 25.255 ;
        RECT 60.150 25.085 74.455 25.255 ;
        RECT 75.015 25.085 89.320 25.255 ;
        RECT 89.880 25.085 104.185 25.255 ;
        RECT 104.745 25.085 119.050 25.255 ;
        RECT 119.610 25.085 133.915 25.255 ;
        RECT 0.770 26.630 0.940 26.960 ;
        RECT 15.050 26.630 15.220 26.960 ;
        RECT 15.635 26.630 15.805 26.960 ;
        RECT 29.915 26.630 30.085 26.960 ;
        RECT 30.500 26.630 30.670 26.960 ;
        RECT 44.780 26.630 44.950 26.960 ;
        RECT 45.365 26.630 45.535 26.960 ;
        RECT 59.645 26.630 59.815 26.960 ;
        RECT 60.230 26.630 60.400 26.960 ;
        RECT 74.510 26.630 74.680 26.960 ;
        RECT 75.095 26.630 75.265 26.960 ;
        RECT 89.375 26.630 89.545 26.960 ;
        RECT 89.960 26.630 90.130 26.960 ;
        RECT 104.240 26.630 104.410 26.960 ;
        RECT 104.825 26.630 104.995 26.960 ;
        RECT 119.105 26.630 119.275 26.960 ;
        RECT 119.690 26.630 119.860 26.960 ;
        RECT 133.970 26.630 134.140 26.960 ;
        RECT 0.690 27.235 14.995 27.405 ;
        RECT 15.555 27.235 29.860 27.405 ;
        RECT 30.420 27.235 44.725 27.405 ;
        RECT 45.285 27.235 59.590 27.405 ;
        RECT 60.150 27.235 74.455 27.405 ;
        RECT 75.015 27.235 89.320 27.405 ;
        RECT 89.880 27.235 104.185 27.405 ;
        RECT 104.745 27.235 119.050 27.405 ;
        RECT 119.610 27.235 133.915 27.405 ;
        RECT 0.770 28.780 0.940 29.110 ;
        RECT 15.050 28.780 15.220 29.110 ;
        RECT 15.635 28.780 15.805 29.110 ;
        RECT 29.915 28.780 30.085 29.110 ;
        RECT 30.500 28.780 30.670 29.110 ;
        RECT 44.780 28.780 44.950 29.110 ;
        RECT 45.365 28.780 45.535 29.110 ;
        RECT 59.645 28.780 59.815 29.110 ;
        RECT 60.230 28.780 60.400 29.110 ;
        RECT 74.510 28.780 74.680 29.110 ;
        RECT 75.095 28.780 75.265 29.110 ;
        RECT 89.375 28.780 89.545 29.110 ;
        RECT 89.960 28.780 90.130 29.110 ;
        RECT 104.240 28.780 104.410 29.110 ;
        RECT 104.825 28.780 104.995 29.110 ;
        RECT 119.105 28.780 119.275 29.110 ;
        RECT 119.690 28.780 119.860 29.110 ;
        RECT 133.970 28.780 134.140 29.110 ;
        RECT 0.690 29.385 14.995 29.555 ;
        RECT 15.555 29.385 29.860 29.555 ;
        RECT 30.420 29.385 44.725 29.555 ;
        RECT 45.285 29.385 59.590 29.555 ;
        RECT 60.150 29.385 74.455 29.555 ;
        RECT 75.015 29.385 89.320 29.555 ;
        RECT 89.880 29.385 104.185 29.555 ;
        RECT 104.745 29.385 119.050 29.555 ;
        RECT 119.610 29.385 133.915 29.555 ;
        RECT 0.770 30.930 0.940 31.260 ;
        RECT 15.050 30.930 15.220 31.260 ;
        RECT 15.635 30.930 15.805 31.260 ;
        RECT 29.915 30.930 30.085 31.260 ;
        RECT 30.500 30.930 30.670 31.260 ;
        RECT 44.780 30.930 44.950 31.260 ;
        RECT 45.365 30.930 45.535 31.260 ;
        RECT 59.645 30.930 59.815 31.260 ;
        RECT 60.230 30.930 60.400 31.260 ;
        RECT 74.510 30.930 74.680 31.260 ;
        RECT 75.095 30.930 75.265 31.260 ;
        RECT 89.375 30.930 89.545 31.260 ;
        RECT 89.960 30.930 90.130 31.260 ;
        RECT 104.240 30.930 104.410 31.260 ;
        RECT 104.825 30.930 104.995 31.260 ;
        RECT 119.105 30.930 119.275 31.260 ;
        RECT 119.690 30.930 119.860 31.260 ;
        RECT 133.970 30.930 134.140 31.260 ;
        RECT 0.690 31.535 14.995 31.705 ;
        RECT 15.555 31.535 29.860 31.705 ;
        RECT 30.420 31.535 44.725 31.705 ;
        RECT 45.285 31.535 59.590 31.705 ;
        RECT 60.150 31.535 74.455 31.705 ;
        RECT 75.015 31.535 89.320 31.705 ;
        RECT 89.880 31.535 104.185 31.705 ;
        RECT 104.745 31.535 119.050 31.705 ;
        RECT 119.610 31.535 133.915 31.705 ;
        RECT 0.125 32.435 134.760 32.725 ;
      LAYER met1 ;
        RECT 0.125 8.225 134.760 8.515 ;
        RECT 134.470 8.515 134.760 32.435 ;
        RECT 0.710 8.785 1.000 9.710 ;
        RECT 15.575 8.785 15.865 9.710 ;
        RECT 30.440 8.785 30.730 9.710 ;
        RECT 45.305 8.785 45.595 9.710 ;
        RECT 60.170 8.785 60.460 9.710 ;
        RECT 75.035 8.785 75.325 9.710 ;
        RECT 89.900 8.785 90.190 9.710 ;
        RECT 104.765 8.785 105.055 9.710 ;
        RECT 119.630 8.785 119.920 9.710 ;
        RECT 14.990 9.480 15.280 10.665 ;
        RECT 29.855 9.480 30.145 10.665 ;
        RECT 44.720 9.480 45.010 10.665 ;
        RECT 59.585 9.480 59.875 10.665 ;
        RECT 74.450 9.480 74.740 10.665 ;
        RECT 89.315 9.480 89.605 10.665 ;
        RECT 104.180 9.480 104.470 10.665 ;
        RECT 119.045 9.480 119.335 10.665 ;
        RECT 133.910 9.480 134.200 10.665 ;
        RECT 0.710 10.005 1.000 10.665 ;
        RECT 15.575 10.005 15.865 10.665 ;
        RECT 30.440 10.005 30.730 10.665 ;
        RECT 45.305 10.005 45.595 10.665 ;
        RECT 60.170 10.005 60.460 10.665 ;
        RECT 75.035 10.005 75.325 10.665 ;
        RECT 89.900 10.005 90.190 10.665 ;
        RECT 104.765 10.005 105.055 10.665 ;
        RECT 119.630 10.005 119.920 10.665 ;
        RECT 0.710 10.935 1.000 11.860 ;
        RECT 15.575 10.935 15.865 11.860 ;
        RECT 30.440 10.935 30.730 11.860 ;
        RECT 45.305 10.935 45.595 11.860 ;
        RECT 60.170 10.935 60.460 11.860 ;
        RECT 75.035 10.935 75.325 11.860 ;
        RECT 89.900 10.935 90.190 11.860 ;
        RECT 104.765 10.935 105.055 11.860 ;
        RECT 119.630 10.935 119.920 11.860 ;
        RECT 14.990 11.630 15.280 12.815 ;
        RECT 29.855 11.630 30.145 12.815 ;
        RECT 44.720 11.630 45.010 12.815 ;
        RECT 59.585 11.630 59.875 12.815 ;
        RECT 74.450 11.630 74.740 12.815 ;
        RECT 89.315 11.630 89.605 12.815 ;
        RECT 104.180 11.630 104.470 12.815 ;
        RECT 119.045 11.630 119.335 12.815 ;
        RECT 133.910 11.630 134.200 12.815 ;
        RECT 0.710 12.155 1.000 12.815 ;
        RECT 15.575 12.155 15.865 12.815 ;
        RECT 30.440 12.155 30.730 12.815 ;
        RECT 45.305 12.155 45.595 12.815 ;
        RECT 60.170 12.155 60.460 12.815 ;
        RECT 75.035 12.155 75.325 12.815 ;
        RECT 89.900 12.155 90.190 12.815 ;
        RECT 104.765 12.155 105.055 12.815 ;
        RECT 119.630 12.155 119.920 12.815 ;
        RECT 0.710 13.085 1.000 14.010 ;
        RECT 15.575 13.085 15.865 14.010 ;
        RECT 30.440 13.085 30.730 14.010 ;
        RECT 45.305 13.085 45.595 14.010 ;
        RECT 60.170 13.085 60.460 14.010 ;
        RECT 75.035 13.085 75.325 14.010 ;
        RECT 89.900 13.085 90.190 14.010 ;
        RECT 104.765 13.085 105.055 14.010 ;
        RECT 119.630 13.085 119.920 14.010 ;
        RECT 14.990 13.780 15.280 14.965 ;
        RECT 29.855 13.780 30.145 14.965 ;
        RECT 44.720 13.780 45.010 14.965 ;
        RECT 59.585 13.780 59.875 14.965 ;
        RECT 74.450 13.780 74.740 14.965 ;
        RECT 89.315 13.780 89.605 14.965 ;
        RECT 104.180 13.780 104.470 14.965 ;
        RECT 119.045 13.780 119.335 14.965 ;
        RECT 133.910 13.780 134.200 14.965 ;
        RECT 0.710 14.305 1.000 14.965 ;
        RECT 15.575 14.305 15.865 14.965 ;
        RECT 30.440 14.305 30.730 14.965 ;
        RECT 45.305 14.305 45.595 14.965 ;
        RECT 60.170 14.305 60.460 14.965 ;
        RECT 75.035 14.305 75.325 14.965 ;
        RECT 89.900 14.305 90.190 14.965 ;
        RECT 104.765 14.305 105.055 14.965 ;
        RECT 119.630 14.305 119.920 14.965 ;
        RECT 0.710 15.235 1.000 16.160 ;
        RECT 15.575 15.235 15.865 16.160 ;
        RECT 30.440 15.235 30.730 16.160 ;
        RECT 45.305 15.235 45.595 16.160 ;
        RECT 60.170 15.235 60.460 16.160 ;
        RECT 75.035 15.235 75.325 16.160 ;
        RECT 89.900 15.235 90.190 16.160 ;
        RECT 104.765 15.235 105.055 16.160 ;
        RECT 119.630 15.235 119.920 16.160 ;
        RECT 14.990 15.930 15.280 17.115 ;
        RECT 29.855 15.930 30.145 17.115 ;
        RECT 44.720 15.930 45.010 17.115 ;
        RECT 59.585 15.930 59.875 17.115 ;
        RECT 74.450 15.930 74.740 17.115 ;
        RECT 89.315 15.930 89.605 17.115 ;
        RECT 104.180 15.930 104.470 17.115 ;
        RECT 119.045 15.930 119.335 17.115 ;
        RECT 133.910 15.930 134.200 17.115 ;
        RECT 0.710 16.455 1.000 17.115 ;
        RECT 15.575 16.455 15.865 17.115 ;
        RECT 30.440 16.455 30.730 17.115 ;
        RECT 45.305 16.455 45.595 17.115 ;
        RECT 60.170 16.455 60.460 17.115 ;
        RECT 75.035 16.455 75.325 17.115 ;
        RECT 89.900 16.455 90.190 17.115 ;
        RECT 104.765 16.455 105.055 17.115 ;
        RECT 119.630 16.455 119.920 17.115 ;
        RECT 0.710 17.385 1.000 18.310 ;
        RECT 15.575 17.385 15.865 18.310 ;
        RECT 30.440 17.385 30.730 18.310 ;
        RECT 45.305 17.385 45.595 18.310 ;
        RECT 60.170 17.385 60.460 18.310 ;
        RECT 75.035 17.385 75.325 18.310 ;
        RECT 89.900 17.385 90.190 18.310 ;
        RECT 104.765 17.385 105.055 18.310 ;
        RECT 119.630 17.385 119.920 18.310 ;
        RECT 14.990 18.080 15.280 19.265 ;
        RECT 29.855 18.080 30.145 19.265 ;
        RECT 44.720 18.080 45.010 19.265 ;
        RECT 59.585 18.080 59.875 19.265 ;
        RECT 74.450 18.080 74.740 19.265 ;
        RECT 89.315 18.080 89.605 19.265 ;
        RECT 104.180 18.080 104.470 19.265 ;
        RECT 119.045 18.080 119.335 19.265 ;
        RECT 133.910 18.080 134.200 19.265 ;
        RECT 0.710 18.605 1.000 19.265 ;
        RECT 15.575 18.605 15.865 19.265 ;
        RECT 30.440 18.605 30.730 19.265 ;
        RECT 45.305 18.605 45.595 19.265 ;
        RECT 60.170 18.605 60.460 19.265 ;
        RECT 75.035 18.605 75.325 19.265 ;
        RECT 89.900 18.605 90.190 19.265 ;
        RECT 104.765 18.605 105.055 19.265 ;
        RECT 119.630 18.605 119.920 19.265 ;
        RECT 0.710 19.535 1.000 20.460 ;
        RECT 15.575 19.535 15.865 20.460 ;
        RECT 30.440 19.535 30.730 20.460 ;
        RECT 45.305 19.535 45.595 20.460 ;
        RECT 60.170 19.535 60.460 20.460 ;
        RECT 75.035 19.535 75.325 20.460 ;
        RECT 89.900 19.535 90.190 20.460 ;
        RECT 104.765 19.535 105.055 20.460 ;
        RECT 119.630 19.535 119.920 20.460 ;
        RECT 14.990 20.230 15.280 21.415 ;
        RECT 29.855 20.230 30.145 21.415 ;
        RECT 44.720 20.230 45.010 21.415 ;
        RECT 59.585 20.230 59.875 21.415 ;
        RECT 74.450 20.230 74.740 21.415 ;
        RECT 89.315 20.230 89.605 21.415 ;
        RECT 104.180 20.230 104.470 21.415 ;
        RECT 119.045 20.230 119.335 21.415 ;
        RECT 133.910 20.230 134.200 21.415 ;
        RECT 0.710 20.755 1.000 21.415 ;
        RECT 15.575 20.755 15.865 21.415 ;
        RECT 30.440 20.755 30.730 21.415 ;
        RECT 45.305 20.755 45.595 21.415 ;
        RECT 60.170 20.755 60.460 21.415 ;
        RECT 75.035 20.755 75.325 21.415 ;
        RECT 89.900 20.755 90.190 21.415 ;
        RECT 104.765 20.755 105.055 21.415 ;
        RECT 119.630 20.755 119.920 21.415 ;
        RECT 0.710 21.685 1.000 22.610 ;
        RECT 15.575 21.685 15.865 22.610 ;
        RECT 30.440 21.685 30.730 22.610 ;
        RECT 45.305 21.685 45.595 22.610 ;
        RECT 60.170 21.685 60.460 22.610 ;
        RECT 75.035 21.685 75.325 22.610 ;
        RECT 89.900 21.685 90.190 22.610 ;
        RECT 104.765 21.685 105.055 22.610 ;
        RECT 119.630 21.685 119.920 22.610 ;
        RECT 14.990 22.380 15.280 23.565 ;
        RECT 29.855 22.380 30.145 23.565 ;
        RECT 44.720 22.380 45.010 23.565 ;
        RECT 59.585 22.380 59.875 23.565 ;
        RECT 74.450 22.380 74.740 23.565 ;
        RECT 89.315 22.380 89.605 23.565 ;
        RECT 104.180 22.380 104.470 23.565 ;
        RECT 119.045 22.380 119.335 23.565 ;
        RECT 133.910 22.380 134.200 23.565 ;
        RECT 0.710 22.905 1.000 23.565 ;
        RECT 15.575 22.905 15.865 23.565 ;
        RECT 30.440 22.905 30.730 23.565 ;
        RECT 45.305 22.905 45.595 23.565 ;
        RECT 60.170 22.905 60.460 23.565 ;
        RECT 75.035 22.905 75.325 23.565 ;
        RECT 89.900 22.905 90.190 23.565 ;
        RECT 104.765 22.905 105.055 23.565 ;
        RECT 119.630 22.905 119.920 23.565 ;
        RECT 0.710 23.835 1.000 24.760 ;
        RECT 15.575 23.835 15.865 24.760 ;
        RECT 30.440 23.835 30.730 24.760 ;
        RECT 45.305 23.835 45.595 24.760 ;
        RECT 60.170 23.835 60.460 24.760 ;
        RECT 75.035 23.835 75.325 24.760 ;
        RECT 89.900 23.835 90.190 24.760 ;
        RECT 104.765 23.835 105.055 24.760 ;
        RECT 119.630 23.835 119.920 24.760 ;
        RECT 14.990 24.530 15.280 25.715 ;
        RECT 29.855 24.530 30.145 25.715 ;
        RECT 44.720 24.530 45.010 25.715 ;
        RECT 59.585 24.530 59.875 25.715 ;
        RECT 74.450 24.530 74.740 25.715 ;
        RECT 89.315 24.530 89.605 25.715 ;
        RECT 104.180 24.530 104.470 25.715 ;
        RECT 119.045 24.530 119.335 25.715 ;
        RECT 133.910 24.530 134.200 25.715 ;
        RECT 0.710 25.055 1.000 25.715 ;
        RECT 15.575 25.055 15.865 25.715 ;
        RECT 30.440 25.055 30.730 25.715 ;
        RECT 45.305 25.055 45.595 25.715 ;
        RECT 60.170 25.055 60.460 25.715 ;
        RECT 75.035 25.055 75.325 25.715 ;
        RECT 89.900 25.055 90.190 25.715 ;
        RECT 104.765 25.055 105.055 25.715 ;
        RECT 119.630 25.055 119.920 25.715 ;
        RECT 0.710 25.985 1.000 26.910 ;
        RECT 15.575 25.985 15.865 26.910 ;
        RECT 30.440 25.985 30.730 26.910 ;
        RECT 45.305 25.985 45.595 26.910 ;
        RECT 60.170 25.985 60.460 26.910 ;
        RECT 75.035 25.985 75.325 26.910 ;
        RECT 89.900 25.985 90.190 26.910 ;
        RECT 104.765 25.985 105.055 26.910 ;
        RECT 119.630 25.985 119.920 26.910 ;
        RECT 14.990 26.680 15.280 27.865 ;
        RECT 29.855 26.680 30.145 27.865 ;
        RECT 44.720 26.680 45.010 27.865 ;
        RECT 59.585 26.680 59.875 27.865 ;
        RECT 74.450 26.680 74.740 27.865 ;
        RECT 89.315 26.680 89.605 27.865 ;
        RECT 104.180 26.680 104.470 27.865 ;
        RECT 119.045 26.680 119.335 27.865 ;
        RECT 133.910 26.680 134.200 27.865 ;
        RECT 0.710 27.205 1.000 27.865 ;
        RECT 15.575 27.205 15.865 27.865 ;
        RECT 30.440 27.205 30.730 27.865 ;
        RECT 45.305 27.205 45.595 27.865 ;
        RECT 60.170 27.205 60.460 27.865 ;
        RECT 75.035 27.205 75.325 27.865 ;
        RECT 89.900 27.205 90.190 27.865 ;
        RECT 104.765 27.205 105.055 27.865 ;
        RECT 119.630 27.205 119.920 27.865 ;
        RECT 0.710 28.135 1.000 29.060 ;
        RECT 15.575 28.135 15.865 29.060 ;
        RECT 30.440 28.135 30.730 29.060 ;
        RECT 45.305 28.135 45.595 29.060 ;
        RECT 60.170 28.135 60.460 29.060 ;
        RECT 75.035 28.135 75.325 29.060 ;
        RECT 89.900 28.135 90.190 29.060 ;
        RECT 104.765 28.135 105.055 29.060 ;
        RECT 119.630 28.135 119.920 29.060 ;
        RECT 14.990 28.830 15.280 30.015 ;
        RECT 29.855 28.830 30.145 30.015 ;
        RECT 44.720 28.830 45.010 30.015 ;
        RECT 59.585 28.830 59.875 30.015 ;
        RECT 74.450 28.830 74.740 30.015 ;
        RECT 89.315 28.830 89.605 30.015 ;
        RECT 104.180 28.830 104.470 30.015 ;
        RECT 119.045 28.830 119.335 30.015 ;
        RECT 133.910 28.830 134.200 30.015 ;
        RECT 0.710 29.355 1.000 30.015 ;
        RECT 15.575 29.355 15.865 30.015 ;
        RECT 30.440 29.355 30.730 30.015 ;
        RECT 45.305 29.355 45.595 30.015 ;
        RECT 60.170 29.355 60.460 30.015 ;
        RECT 75.035 29.355 75.325 30.015 ;
        RECT 89.900 29.355 90.190 30.015 ;
        RECT 104.765 29.355 105.055 30.015 ;
        RECT 119.630 29.355 119.920 30.015 ;
        RECT 0.710 30.285 1.000 31.210 ;
        RECT 15.575 30.285 15.865 31.210 ;
        RECT 30.440 30.285 30.730 31.210 ;
        RECT 45.305 30.285 45.595 31.210 ;
        RECT 60.170 30.285 60.460 31.210 ;
        RECT 75.035 30.285 75.325 31.210 ;
        RECT 89.900 30.285 90.190 31.210 ;
        RECT 104.765 30.285 105.055 31.210 ;
        RECT 119.630 30.285 119.920 31.210 ;
        RECT 14.990 30.980 15.280 32.165 ;
        RECT 29.855 30.980 30.145 32.165 ;
        RECT 44.720 30.980 45.010 32.165 ;
        RECT 59.585 30.980 59.875 32.165 ;
        RECT 74.450 30.980 74.740 32.165 ;
        RECT 89.315 30.980 89.605 32.165 ;
        RECT 104.180 30.980 104.470 32.165 ;
        RECT 119.045 30.980 119.335 32.165 ;
        RECT 133.910 30.980 134.200 32.165 ;
        RECT 0.710 31.505 1.000 32.165 ;
        RECT 15.575 31.505 15.865 32.165 ;
        RECT 30.440 31.505 30.730 32.165 ;
        RECT 45.305 31.505 45.595 32.165 ;
        RECT 60.170 31.505 60.460 32.165 ;
        RECT 75.035 31.505 75.325 32.165 ;
        RECT 89.900 31.505 90.190 32.165 ;
        RECT 104.765 31.505 105.055 32.165 ;
        RECT 119.630 31.505 119.920 32.165 ;
        RECT 0.125 32.435 134.760 32.725 ;
      LAYER met2 ;
        RECT 2.525 8.185 2.895 8.555 ;
        RECT 17.390 8.185 17.760 8.555 ;
        RECT 32.255 8.185 32.625 8.555 ;
        RECT 47.120 8.185 47.490 8.555 ;
        RECT 61.985 8.185 62.355 8.555 ;
        RECT 76.850 8.185 77.220 8.555 ;
        RECT 91.715 8.185 92.085 8.555 ;
        RECT 106.580 8.185 106.950 8.555 ;
        RECT 121.445 8.185 121.815 8.555 ;
        RECT 0.725 8.760 2.895 9.130 ;
        RECT 15.590 8.760 17.760 9.130 ;
        RECT 30.455 8.760 32.625 9.130 ;
        RECT 45.320 8.760 47.490 9.130 ;
        RECT 60.185 8.760 62.355 9.130 ;
        RECT 75.050 8.760 77.220 9.130 ;
        RECT 89.915 8.760 92.085 9.130 ;
        RECT 104.780 8.760 106.950 9.130 ;
        RECT 119.645 8.760 121.815 9.130 ;
        RECT 0.725 10.320 15.265 10.690 ;
        RECT 15.590 10.320 30.130 10.690 ;
        RECT 30.455 10.320 44.995 10.690 ;
        RECT 45.320 10.320 59.860 10.690 ;
        RECT 60.185 10.320 74.725 10.690 ;
        RECT 75.050 10.320 89.590 10.690 ;
        RECT 89.915 10.320 104.455 10.690 ;
        RECT 104.780 10.320 119.320 10.690 ;
        RECT 119.645 10.320 134.185 10.690 ;
        RECT 0.725 10.910 2.895 11.280 ;
        RECT 15.590 10.910 17.060 11.280 ;
        RECT 30.455 10.910 31.225 11.280 ;
        RECT 45.320 10.910 46.090 11.280 ;
        RECT 60.185 10.910 60.955 11.280 ;
        RECT 75.050 10.910 76.520 11.280 ;
        RECT 89.915 10.910 91.385 11.280 ;
        RECT 104.780 10.910 105.550 11.280 ;
        RECT 119.645 10.910 121.815 11.280 ;
        RECT 0.725 12.470 15.265 12.840 ;
        RECT 15.590 12.470 21.960 12.840 ;
        RECT 22.290 12.470 30.130 12.840 ;
        RECT 30.455 12.470 33.325 12.840 ;
        RECT 37.155 12.470 44.995 12.840 ;
        RECT 45.320 12.470 48.190 12.840 ;
        RECT 52.020 12.470 59.860 12.840 ;
        RECT 60.185 12.470 63.055 12.840 ;
        RECT 66.885 12.470 74.725 12.840 ;
        RECT 75.050 12.470 80.720 12.840 ;
        RECT 81.750 12.470 89.590 12.840 ;
        RECT 89.915 12.470 96.285 12.840 ;
        RECT 96.615 12.470 104.455 12.840 ;
        RECT 104.780 12.470 107.650 12.840 ;
        RECT 111.480 12.470 119.320 12.840 ;
        RECT 119.645 12.470 134.185 12.840 ;
        RECT 0.725 13.060 2.895 13.430 ;
        RECT 15.590 13.060 17.060 13.430 ;
        RECT 30.455 13.060 31.225 13.430 ;
        RECT 45.320 13.060 46.090 13.430 ;
        RECT 60.185 13.060 61.655 13.430 ;
        RECT 75.050 13.060 76.520 13.430 ;
        RECT 89.915 13.060 91.385 13.430 ;
        RECT 104.780 13.060 105.550 13.430 ;
        RECT 119.645 13.060 121.815 13.430 ;
        RECT 0.725 14.620 15.265 14.990 ;
        RECT 15.590 14.620 21.260 14.990 ;
        RECT 22.290 14.620 30.130 14.990 ;
        RECT 30.455 14.620 33.325 14.990 ;
        RECT 37.155 14.620 44.995 14.990 ;
        RECT 45.320 14.620 48.190 14.990 ;
        RECT 52.020 14.620 59.860 14.990 ;
        RECT 60.185 14.620 66.555 14.990 ;
        RECT 66.885 14.620 74.725 14.990 ;
        RECT 75.050 14.620 81.420 14.990 ;
        RECT 81.750 14.620 89.590 14.990 ;
        RECT 89.915 14.620 95.585 14.990 ;
        RECT 96.615 14.620 104.455 14.990 ;
        RECT 104.780 14.620 107.650 14.990 ;
        RECT 111.480 14.620 119.320 14.990 ;
        RECT 119.645 14.620 134.185 14.990 ;
        RECT 0.725 15.210 2.895 15.580 ;
        RECT 15.590 15.210 17.060 15.580 ;
        RECT 30.455 15.210 31.925 15.580 ;
        RECT 45.320 15.210 46.090 15.580 ;
        RECT 60.185 15.210 60.955 15.580 ;
        RECT 75.050 15.210 76.520 15.580 ;
        RECT 89.915 15.210 91.385 15.580 ;
        RECT 104.780 15.210 105.550 15.580 ;
        RECT 119.645 15.210 121.815 15.580 ;
        RECT 0.725 16.770 15.265 17.140 ;
        RECT 15.590 16.770 21.960 17.140 ;
        RECT 22.290 16.770 30.130 17.140 ;
        RECT 30.455 16.770 34.725 17.140 ;
        RECT 37.155 16.770 44.995 17.140 ;
        RECT 45.320 16.770 48.190 17.140 ;
        RECT 52.020 16.770 59.860 17.140 ;
        RECT 60.185 16.770 63.055 17.140 ;
        RECT 66.885 16.770 74.725 17.140 ;
        RECT 75.050 16.770 80.020 17.140 ;
        RECT 81.750 16.770 89.590 17.140 ;
        RECT 89.915 16.770 96.285 17.140 ;
        RECT 96.615 16.770 104.455 17.140 ;
        RECT 104.780 16.770 107.650 17.140 ;
        RECT 111.480 16.770 119.320 17.140 ;
        RECT 119.645 16.770 134.185 17.140 ;
        RECT 0.725 17.360 2.895 17.730 ;
        RECT 15.590 17.360 17.060 17.730 ;
        RECT 30.455 17.360 31.925 17.730 ;
        RECT 45.320 17.360 46.090 17.730 ;
        RECT 60.185 17.360 60.955 17.730 ;
        RECT 75.050 17.360 76.520 17.730 ;
        RECT 89.915 17.360 90.685 17.730 ;
        RECT 104.780 17.360 105.550 17.730 ;
        RECT 119.645 17.360 121.815 17.730 ;
        RECT 0.725 18.920 15.265 19.290 ;
        RECT 15.590 18.920 20.560 19.290 ;
        RECT 22.290 18.920 30.130 19.290 ;
        RECT 30.455 18.920 36.825 19.290 ;
        RECT 37.155 18.920 44.995 19.290 ;
        RECT 45.320 18.920 48.190 19.290 ;
        RECT 52.020 18.920 59.860 19.290 ;
        RECT 60.185 18.920 63.055 19.290 ;
        RECT 66.885 18.920 74.725 19.290 ;
        RECT 75.050 18.920 81.420 19.290 ;
        RECT 81.750 18.920 89.590 19.290 ;
        RECT 89.915 18.920 92.785 19.290 ;
        RECT 96.615 18.920 104.455 19.290 ;
        RECT 104.780 18.920 107.650 19.290 ;
        RECT 111.480 18.920 119.320 19.290 ;
        RECT 119.645 18.920 134.185 19.290 ;
        RECT 0.725 19.510 2.895 19.880 ;
        RECT 15.590 19.510 16.360 19.880 ;
        RECT 30.455 19.510 31.225 19.880 ;
        RECT 45.320 19.510 46.790 19.880 ;
        RECT 60.185 19.510 61.655 19.880 ;
        RECT 75.050 19.510 76.520 19.880 ;
        RECT 89.915 19.510 90.685 19.880 ;
        RECT 104.780 19.510 105.550 19.880 ;
        RECT 119.645 19.510 121.815 19.880 ;
        RECT 0.725 21.070 15.265 21.440 ;
        RECT 15.590 21.070 18.460 21.440 ;
        RECT 22.290 21.070 30.130 21.440 ;
        RECT 30.455 21.070 33.325 21.440 ;
        RECT 37.155 21.070 44.995 21.440 ;
        RECT 45.320 21.070 50.990 21.440 ;
        RECT 52.020 21.070 59.860 21.440 ;
        RECT 60.185 21.070 63.755 21.440 ;
        RECT 66.885 21.070 74.725 21.440 ;
        RECT 75.050 21.070 80.720 21.440 ;
        RECT 81.750 21.070 89.590 21.440 ;
        RECT 89.915 21.070 92.785 21.440 ;
        RECT 96.615 21.070 104.455 21.440 ;
        RECT 104.780 21.070 107.650 21.440 ;
        RECT 111.480 21.070 119.320 21.440 ;
        RECT 119.645 21.070 134.185 21.440 ;
        RECT 0.725 21.660 2.895 22.030 ;
        RECT 15.590 21.660 16.360 22.030 ;
        RECT 30.455 21.660 31.225 22.030 ;
        RECT 45.320 21.660 46.790 22.030 ;
        RECT 60.185 21.660 62.355 22.030 ;
        RECT 75.050 21.660 75.820 22.030 ;
        RECT 89.915 21.660 91.385 22.030 ;
        RECT 104.780 21.660 106.250 22.030 ;
        RECT 119.645 21.660 121.815 22.030 ;
        RECT 0.725 23.220 15.265 23.590 ;
        RECT 15.590 23.220 18.460 23.590 ;
        RECT 22.290 23.220 30.130 23.590 ;
        RECT 30.455 23.220 33.325 23.590 ;
        RECT 37.155 23.220 44.995 23.590 ;
        RECT 45.320 23.220 51.690 23.590 ;
        RECT 52.020 23.220 59.860 23.590 ;
        RECT 60.185 23.220 74.725 23.590 ;
        RECT 75.050 23.220 77.920 23.590 ;
        RECT 81.750 23.220 89.590 23.590 ;
        RECT 89.915 23.220 96.285 23.590 ;
        RECT 96.615 23.220 104.455 23.590 ;
        RECT 104.780 23.220 109.750 23.590 ;
        RECT 111.480 23.220 119.320 23.590 ;
        RECT 119.645 23.220 134.185 23.590 ;
        RECT 0.725 23.810 2.895 24.180 ;
        RECT 15.590 23.810 16.360 24.180 ;
        RECT 30.455 23.810 31.925 24.180 ;
        RECT 45.320 23.810 46.790 24.180 ;
        RECT 60.185 23.810 60.955 24.180 ;
        RECT 75.050 23.810 75.820 24.180 ;
        RECT 89.915 23.810 91.385 24.180 ;
        RECT 104.780 23.810 106.250 24.180 ;
        RECT 119.645 23.810 121.815 24.180 ;
        RECT 0.725 25.370 15.265 25.740 ;
        RECT 15.590 25.370 18.460 25.740 ;
        RECT 22.290 25.370 30.130 25.740 ;
        RECT 30.455 25.370 36.825 25.740 ;
        RECT 37.155 25.370 44.995 25.740 ;
        RECT 45.320 25.370 50.290 25.740 ;
        RECT 52.020 25.370 59.860 25.740 ;
        RECT 60.185 25.370 63.055 25.740 ;
        RECT 66.885 25.370 74.725 25.740 ;
        RECT 75.050 25.370 77.920 25.740 ;
        RECT 81.750 25.370 89.590 25.740 ;
        RECT 89.915 25.370 94.185 25.740 ;
        RECT 96.615 25.370 104.455 25.740 ;
        RECT 104.780 25.370 111.150 25.740 ;
        RECT 111.480 25.370 119.320 25.740 ;
        RECT 119.645 25.370 134.185 25.740 ;
        RECT 0.725 25.960 2.895 26.330 ;
        RECT 15.590 25.960 16.360 26.330 ;
        RECT 30.455 25.960 31.925 26.330 ;
        RECT 45.320 25.960 46.790 26.330 ;
        RECT 60.185 25.960 61.655 26.330 ;
        RECT 75.050 25.960 75.820 26.330 ;
        RECT 89.915 25.960 90.685 26.330 ;
        RECT 104.780 25.960 106.250 26.330 ;
        RECT 119.645 25.960 121.815 26.330 ;
        RECT 0.725 27.520 15.265 27.890 ;
        RECT 15.590 27.520 18.460 27.890 ;
        RECT 22.290 27.520 30.130 27.890 ;
        RECT 30.455 27.520 36.125 27.890 ;
        RECT 37.155 27.520 44.995 27.890 ;
        RECT 45.320 27.520 51.690 27.890 ;
        RECT 52.020 27.520 59.860 27.890 ;
        RECT 60.185 27.520 66.555 27.890 ;
        RECT 66.885 27.520 74.725 27.890 ;
        RECT 75.050 27.520 77.920 27.890 ;
        RECT 81.750 27.520 89.590 27.890 ;
        RECT 89.915 27.520 92.785 27.890 ;
        RECT 96.615 27.520 104.455 27.890 ;
        RECT 104.780 27.520 110.450 27.890 ;
        RECT 111.480 27.520 119.320 27.890 ;
        RECT 119.645 27.520 134.185 27.890 ;
        RECT 0.725 28.110 2.895 28.480 ;
        RECT 15.590 28.110 16.360 28.480 ;
        RECT 30.455 28.110 31.925 28.480 ;
        RECT 45.320 28.110 46.790 28.480 ;
        RECT 60.185 28.110 60.955 28.480 ;
        RECT 75.050 28.110 75.820 28.480 ;
        RECT 89.915 28.110 90.685 28.480 ;
        RECT 104.780 28.110 106.250 28.480 ;
        RECT 119.645 28.110 121.815 28.480 ;
        RECT 0.725 29.670 15.265 30.040 ;
        RECT 15.590 29.670 18.460 30.040 ;
        RECT 22.290 29.670 30.130 30.040 ;
        RECT 30.455 29.670 36.825 30.040 ;
        RECT 37.155 29.670 44.995 30.040 ;
        RECT 45.320 29.670 50.990 30.040 ;
        RECT 52.020 29.670 59.860 30.040 ;
        RECT 60.185 29.670 63.055 30.040 ;
        RECT 66.885 29.670 74.725 30.040 ;
        RECT 75.050 29.670 77.920 30.040 ;
        RECT 81.750 29.670 89.590 30.040 ;
        RECT 89.915 29.670 92.785 30.040 ;
        RECT 96.615 29.670 104.455 30.040 ;
        RECT 104.780 29.670 111.150 30.040 ;
        RECT 111.480 29.670 119.320 30.040 ;
        RECT 119.645 29.670 134.185 30.040 ;
        RECT 0.725 30.260 2.895 30.630 ;
        RECT 15.590 30.260 17.760 30.630 ;
        RECT 30.455 30.260 32.625 30.630 ;
        RECT 45.320 30.260 47.490 30.630 ;
        RECT 60.185 30.260 62.355 30.630 ;
        RECT 75.050 30.260 77.220 30.630 ;
        RECT 89.915 30.260 92.085 30.630 ;
        RECT 104.780 30.260 106.950 30.630 ;
        RECT 119.645 30.260 121.815 30.630 ;
        RECT 0.725 31.820 15.265 32.190 ;
        RECT 15.590 31.820 30.130 32.190 ;
        RECT 30.455 31.820 44.995 32.190 ;
        RECT 45.320 31.820 59.860 32.190 ;
        RECT 60.185 31.820 74.725 32.190 ;
        RECT 75.050 31.820 89.590 32.190 ;
        RECT 89.915 31.820 104.455 32.190 ;
        RECT 104.780 31.820 119.320 32.190 ;
        RECT 119.645 31.820 134.185 32.190 ;
      LAYER met3 ;
        RECT 21.575 0.000 21.975 17.140 ;
        RECT 36.440 0.000 36.840 30.040 ;
        RECT 51.305 0.000 51.705 27.890 ;
        RECT 66.170 0.000 66.570 27.890 ;
        RECT 81.035 0.000 81.435 19.290 ;
        RECT 95.900 0.000 96.300 23.590 ;
        RECT 110.765 0.000 111.165 30.040 ;
        RECT 20.875 0.700 21.275 14.990 ;
        RECT 35.740 0.700 36.140 27.890 ;
        RECT 50.605 0.700 51.005 30.040 ;
        RECT 80.335 0.700 80.735 21.440 ;
        RECT 95.200 0.700 95.600 14.990 ;
        RECT 110.065 0.700 110.465 27.890 ;
        RECT 20.175 1.400 20.575 19.290 ;
        RECT 49.905 1.400 50.305 25.740 ;
        RECT 79.635 1.400 80.035 17.140 ;
        RECT 109.365 1.400 109.765 23.590 ;
        RECT 34.340 2.100 34.740 17.140 ;
        RECT 93.800 2.100 94.200 25.740 ;
        RECT 63.370 2.800 63.770 21.440 ;
        RECT 18.075 3.500 18.475 30.040 ;
        RECT 32.940 3.500 33.340 23.590 ;
        RECT 47.805 3.500 48.205 19.290 ;
        RECT 62.670 3.500 63.070 30.040 ;
        RECT 77.535 3.500 77.935 30.040 ;
        RECT 92.400 3.500 92.800 30.040 ;
        RECT 107.265 3.500 107.665 21.440 ;
        RECT 16.675 4.200 17.075 17.730 ;
        RECT 31.540 4.200 31.940 28.480 ;
        RECT 46.405 4.200 46.805 28.480 ;
        RECT 61.270 4.200 61.670 26.330 ;
        RECT 76.135 4.200 76.535 19.880 ;
        RECT 91.000 4.200 91.400 24.180 ;
        RECT 105.865 4.200 106.265 28.480 ;
        RECT 15.975 5.500 16.375 28.480 ;
        RECT 30.840 5.500 31.240 22.030 ;
        RECT 45.705 5.500 46.105 17.730 ;
        RECT 60.570 5.500 60.970 28.480 ;
        RECT 75.435 5.500 75.835 28.480 ;
        RECT 90.300 5.500 90.700 28.480 ;
        RECT 105.165 5.500 105.565 19.880 ;
        RECT 22.275 6.800 22.675 30.040 ;
        RECT 37.140 6.800 37.540 30.040 ;
        RECT 52.005 6.800 52.405 30.040 ;
        RECT 66.870 6.800 67.270 30.040 ;
        RECT 81.735 6.800 82.135 30.040 ;
        RECT 96.600 6.800 97.000 30.040 ;
        RECT 111.465 6.800 111.865 30.040 ;
        RECT 2.510 8.185 2.910 32.190 ;
        RECT 17.375 8.185 17.775 32.190 ;
        RECT 32.240 8.185 32.640 32.190 ;
        RECT 47.105 8.185 47.505 32.190 ;
        RECT 61.970 8.185 62.370 32.190 ;
        RECT 76.835 8.185 77.235 32.190 ;
        RECT 91.700 8.185 92.100 32.190 ;
        RECT 106.565 8.185 106.965 32.190 ;
        RECT 121.430 8.185 121.830 32.190 ;
  END
END unit_array

END LIBRARY
