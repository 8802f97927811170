VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_simple_p
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 104.995 BY 15.735 ;
  PIN in
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 14.635 104.400 15.035 ;
    END
  END in
  PIN out
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 15.335 104.400 15.735 ;
    END
  END out
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.000 104.400 0.400 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.285 1.295 0.575 13.740 ;
    END
  END b
  OBS
      LAYER li1 ;
        RECT 0.285 1.005 104.815 1.295 ;
        RECT 0.285 1.295 0.575 13.740 ;
        RECT 104.525 1.295 104.815 13.740 ;
        RECT 0.960 2.205 1.130 2.535 ;
        RECT 17.240 2.205 17.410 2.535 ;
        RECT 18.310 2.205 18.480 2.535 ;
        RECT 34.590 2.205 34.760 2.535 ;
        RECT 35.660 2.205 35.830 2.535 ;
        RECT 51.940 2.205 52.110 2.535 ;
        RECT 53.010 2.205 53.180 2.535 ;
        RECT 69.290 2.205 69.460 2.535 ;
        RECT 70.360 2.205 70.530 2.535 ;
        RECT 86.640 2.205 86.810 2.535 ;
        RECT 87.710 2.205 87.880 2.535 ;
        RECT 103.990 2.205 104.160 2.535 ;
        RECT 0.880 2.815 17.185 2.985 ;
        RECT 18.230 2.815 34.535 2.985 ;
        RECT 35.580 2.815 51.885 2.985 ;
        RECT 52.930 2.815 69.235 2.985 ;
        RECT 70.280 2.815 86.585 2.985 ;
        RECT 87.630 2.815 103.935 2.985 ;
        RECT 0.960 4.480 1.130 10.250 ;
        RECT 17.240 4.480 17.410 10.250 ;
        RECT 18.310 4.480 18.480 10.250 ;
        RECT 34.590 4.480 34.760 10.250 ;
        RECT 35.660 4.480 35.830 10.250 ;
        RECT 51.940 4.480 52.110 10.250 ;
        RECT 53.010 4.480 53.180 10.250 ;
        RECT 69.290 4.480 69.460 10.250 ;
        RECT 70.360 4.480 70.530 10.250 ;
        RECT 86.640 4.480 86.810 10.250 ;
        RECT 87.710 4.480 87.880 10.250 ;
        RECT 103.990 4.480 104.160 10.250 ;
        RECT 0.880 10.600 17.185 10.770 ;
        RECT 18.230 10.600 34.535 10.770 ;
        RECT 35.580 10.600 51.885 10.770 ;
        RECT 52.930 10.600 69.235 10.770 ;
        RECT 70.280 10.600 86.585 10.770 ;
        RECT 87.630 10.600 103.935 10.770 ;
        RECT 0.960 12.195 1.130 12.525 ;
        RECT 17.240 12.195 17.410 12.525 ;
        RECT 18.310 12.195 18.480 12.525 ;
        RECT 34.590 12.195 34.760 12.525 ;
        RECT 35.660 12.195 35.830 12.525 ;
        RECT 51.940 12.195 52.110 12.525 ;
        RECT 53.010 12.195 53.180 12.525 ;
        RECT 69.290 12.195 69.460 12.525 ;
        RECT 70.360 12.195 70.530 12.525 ;
        RECT 86.640 12.195 86.810 12.525 ;
        RECT 87.710 12.195 87.880 12.525 ;
        RECT 103.990 12.195 104.160 12.525 ;
        RECT 0.880 12.805 17.185 12.975 ;
        RECT 18.230 12.805 34.535 12.975 ;
        RECT 35.580 12.805 51.885 12.975 ;
        RECT 52.930 12.805 69.235 12.975 ;
        RECT 70.280 12.805 86.585 12.975 ;
        RECT 87.630 12.805 103.935 12.975 ;
        RECT 0.285 13.740 104.815 14.030 ;
      LAYER met1 ;
        RECT 0.285 1.005 104.815 1.295 ;
        RECT 104.525 1.295 104.815 13.740 ;
        RECT 0.900 1.600 1.190 2.485 ;
        RECT 18.250 1.600 18.540 2.485 ;
        RECT 35.600 1.600 35.890 2.485 ;
        RECT 52.950 1.600 53.240 2.485 ;
        RECT 70.300 1.600 70.590 2.485 ;
        RECT 87.650 1.600 87.940 2.485 ;
        RECT 17.180 2.255 17.470 3.445 ;
        RECT 34.530 2.255 34.820 3.445 ;
        RECT 51.880 2.255 52.170 3.445 ;
        RECT 69.230 2.255 69.520 3.445 ;
        RECT 86.580 2.255 86.870 3.445 ;
        RECT 103.930 2.255 104.220 3.445 ;
        RECT 0.900 2.785 1.190 3.445 ;
        RECT 18.250 2.785 18.540 3.445 ;
        RECT 35.600 2.785 35.890 3.445 ;
        RECT 52.950 2.785 53.240 3.445 ;
        RECT 70.300 2.785 70.590 3.445 ;
        RECT 87.650 2.785 87.940 3.445 ;
        RECT 0.900 3.805 1.190 10.180 ;
        RECT 18.250 3.805 18.540 10.180 ;
        RECT 35.600 3.805 35.890 10.180 ;
        RECT 52.950 3.805 53.240 10.180 ;
        RECT 70.300 3.805 70.590 10.180 ;
        RECT 87.650 3.805 87.940 10.180 ;
        RECT 17.180 4.550 17.470 11.230 ;
        RECT 34.530 4.550 34.820 11.230 ;
        RECT 51.880 4.550 52.170 11.230 ;
        RECT 69.230 4.550 69.520 11.230 ;
        RECT 86.580 4.550 86.870 11.230 ;
        RECT 103.930 4.550 104.220 11.230 ;
        RECT 0.900 10.570 1.190 11.230 ;
        RECT 18.250 10.570 18.540 11.230 ;
        RECT 35.600 10.570 35.890 11.230 ;
        RECT 52.950 10.570 53.240 11.230 ;
        RECT 70.300 10.570 70.590 11.230 ;
        RECT 87.650 10.570 87.940 11.230 ;
        RECT 0.900 11.590 1.190 12.475 ;
        RECT 18.250 11.590 18.540 12.475 ;
        RECT 35.600 11.590 35.890 12.475 ;
        RECT 52.950 11.590 53.240 12.475 ;
        RECT 70.300 11.590 70.590 12.475 ;
        RECT 87.650 11.590 87.940 12.475 ;
        RECT 17.180 12.245 17.470 13.435 ;
        RECT 34.530 12.245 34.820 13.435 ;
        RECT 51.880 12.245 52.170 13.435 ;
        RECT 69.230 12.245 69.520 13.435 ;
        RECT 86.580 12.245 86.870 13.435 ;
        RECT 103.930 12.245 104.220 13.435 ;
        RECT 0.900 12.775 1.190 13.435 ;
        RECT 18.250 12.775 18.540 13.435 ;
        RECT 35.600 12.775 35.890 13.435 ;
        RECT 52.950 12.775 53.240 13.435 ;
        RECT 70.300 12.775 70.590 13.435 ;
        RECT 87.650 12.775 87.940 13.435 ;
        RECT 0.285 13.740 104.815 14.030 ;
      LAYER met2 ;
        RECT 18.265 0.990 18.525 3.125 ;
        RECT 35.615 0.990 35.875 3.125 ;
        RECT 52.965 0.990 53.225 3.125 ;
        RECT 70.315 0.990 70.575 3.125 ;
        RECT 0.915 1.600 1.175 3.125 ;
        RECT 87.665 1.600 87.925 3.125 ;
        RECT 0.300 3.125 17.455 3.445 ;
        RECT 18.265 3.125 34.805 3.445 ;
        RECT 35.615 3.125 52.155 3.445 ;
        RECT 52.965 3.125 69.505 3.445 ;
        RECT 70.315 3.125 86.855 3.445 ;
        RECT 87.665 3.125 104.800 3.445 ;
        RECT 18.210 3.780 18.580 4.150 ;
        RECT 35.560 3.780 35.930 4.150 ;
        RECT 52.910 3.780 53.280 4.150 ;
        RECT 70.260 3.780 70.630 4.150 ;
        RECT 0.915 3.805 1.175 10.910 ;
        RECT 87.665 3.805 87.925 10.910 ;
        RECT 18.210 10.885 18.580 11.255 ;
        RECT 34.490 10.885 34.860 11.255 ;
        RECT 35.560 10.885 35.930 11.255 ;
        RECT 51.840 10.885 52.210 11.255 ;
        RECT 52.910 10.885 53.280 11.255 ;
        RECT 69.190 10.885 69.560 11.255 ;
        RECT 70.260 10.885 70.630 11.255 ;
        RECT 86.540 10.885 86.910 11.255 ;
        RECT 0.300 10.910 17.455 11.230 ;
        RECT 87.665 10.910 104.800 11.230 ;
        RECT 0.915 11.590 1.175 13.115 ;
        RECT 18.265 11.590 18.525 13.115 ;
        RECT 35.615 11.590 35.875 13.115 ;
        RECT 52.965 11.590 53.225 13.115 ;
        RECT 70.315 11.590 70.575 13.115 ;
        RECT 87.665 11.590 87.925 13.115 ;
        RECT 0.300 13.115 17.455 13.435 ;
        RECT 18.265 13.115 34.805 13.435 ;
        RECT 35.615 13.115 52.155 13.435 ;
        RECT 52.965 13.115 69.505 13.435 ;
        RECT 70.315 13.115 86.855 13.435 ;
        RECT 87.665 13.115 104.800 13.435 ;
        RECT 18.265 13.435 18.525 14.045 ;
        RECT 35.615 13.435 35.875 14.045 ;
        RECT 52.965 13.435 53.225 14.045 ;
        RECT 70.315 13.435 70.575 14.045 ;
      LAYER met3 ;
        RECT 18.230 0.035 18.560 4.130 ;
        RECT 35.580 0.035 35.910 4.130 ;
        RECT 52.930 0.035 53.260 4.130 ;
        RECT 70.280 0.035 70.610 4.130 ;
        RECT 18.230 10.905 18.560 15.000 ;
        RECT 34.510 10.905 34.840 15.000 ;
        RECT 35.580 10.905 35.910 15.000 ;
        RECT 51.860 10.905 52.190 15.700 ;
        RECT 52.930 10.905 53.260 15.000 ;
        RECT 69.210 10.905 69.540 15.700 ;
        RECT 70.280 10.905 70.610 15.000 ;
        RECT 86.560 10.905 86.890 15.000 ;
  END
END mirror_simple_p

END LIBRARY
