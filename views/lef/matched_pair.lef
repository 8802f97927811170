VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO matched_pair
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 351.630 BY 29.170 ;
  PIN d1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 9.725 15.680 341.905 16.010 ;
    END
  END d1
  PIN d2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 9.725 13.160 341.905 13.490 ;
    END
  END d2
  PIN g1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 9.725 15.050 341.905 15.380 ;
    END
  END g1
  PIN g2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 9.725 13.790 341.905 14.120 ;
    END
  END g2
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 9.725 14.420 341.905 14.750 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 351.450 0.470 ;
    END
  END b
  OBS
      LAYER li1 ;
        RECT 0.180 0.180 351.450 0.470 ;
        RECT 0.180 0.470 0.470 28.700 ;
        RECT 351.160 0.470 351.450 28.700 ;
        RECT 0.775 1.235 9.080 1.405 ;
        RECT 9.725 1.235 175.350 1.405 ;
        RECT 176.280 1.235 341.905 1.405 ;
        RECT 342.550 1.235 350.855 1.405 ;
        RECT 0.855 1.685 1.025 2.015 ;
        RECT 9.135 1.685 9.305 2.015 ;
        RECT 9.805 1.685 9.975 2.015 ;
        RECT 18.085 1.685 18.255 2.015 ;
        RECT 26.365 1.685 26.535 2.015 ;
        RECT 34.645 1.685 34.815 2.015 ;
        RECT 42.925 1.685 43.095 2.015 ;
        RECT 51.205 1.685 51.375 2.015 ;
        RECT 59.485 1.685 59.655 2.015 ;
        RECT 67.765 1.685 67.935 2.015 ;
        RECT 76.045 1.685 76.215 2.015 ;
        RECT 84.325 1.685 84.495 2.015 ;
        RECT 92.605 1.685 92.775 2.015 ;
        RECT 100.885 1.685 101.055 2.015 ;
        RECT 109.165 1.685 109.335 2.015 ;
        RECT 117.445 1.685 117.615 2.015 ;
        RECT 125.725 1.685 125.895 2.015 ;
        RECT 134.005 1.685 134.175 2.015 ;
        RECT 142.285 1.685 142.455 2.015 ;
        RECT 150.565 1.685 150.735 2.015 ;
        RECT 158.845 1.685 159.015 2.015 ;
        RECT 167.125 1.685 167.295 2.015 ;
        RECT 175.405 1.685 175.575 2.015 ;
        RECT 176.055 1.685 176.225 2.015 ;
        RECT 184.335 1.685 184.505 2.015 ;
        RECT 192.615 1.685 192.785 2.015 ;
        RECT 200.895 1.685 201.065 2.015 ;
        RECT 209.175 1.685 209.345 2.015 ;
        RECT 217.455 1.685 217.625 2.015 ;
        RECT 225.735 1.685 225.905 2.015 ;
        RECT 234.015 1.685 234.185 2.015 ;
        RECT 242.295 1.685 242.465 2.015 ;
        RECT 250.575 1.685 250.745 2.015 ;
        RECT 258.855 1.685 259.025 2.015 ;
        RECT 267.135 1.685 267.305 2.015 ;
        RECT 275.415 1.685 275.585 2.015 ;
        RECT 283.695 1.685 283.865 2.015 ;
        RECT 291.975 1.685 292.145 2.015 ;
        RECT 300.255 1.685 300.425 2.015 ;
        RECT 308.535 1.685 308.705 2.015 ;
        RECT 316.815 1.685 316.985 2.015 ;
        RECT 325.095 1.685 325.265 2.015 ;
        RECT 333.375 1.685 333.545 2.015 ;
        RECT 341.655 1.685 341.825 2.015 ;
        RECT 342.325 1.685 342.495 2.015 ;
        RECT 350.605 1.685 350.775 2.015 ;
        RECT 0.775 3.440 9.080 3.610 ;
        RECT 9.725 3.440 175.350 3.610 ;
        RECT 176.280 3.440 341.905 3.610 ;
        RECT 342.550 3.440 350.855 3.610 ;
        RECT 0.855 3.920 1.025 13.770 ;
        RECT 9.135 3.920 9.305 13.770 ;
        RECT 9.805 3.920 9.975 13.770 ;
        RECT 18.085 3.920 18.255 13.770 ;
        RECT 26.365 3.920 26.535 13.770 ;
        RECT 34.645 3.920 34.815 13.770 ;
        RECT 42.925 3.920 43.095 13.770 ;
        RECT 51.205 3.920 51.375 13.770 ;
        RECT 59.485 3.920 59.655 13.770 ;
        RECT 67.765 3.920 67.935 13.770 ;
        RECT 76.045 3.920 76.215 13.770 ;
        RECT 84.325 3.920 84.495 13.770 ;
        RECT 92.605 3.920 92.775 13.770 ;
        RECT 100.885 3.920 101.055 13.770 ;
        RECT 109.165 3.920 109.335 13.770 ;
        RECT 117.445 3.920 117.615 13.770 ;
        RECT 125.725 3.920 125.895 13.770 ;
        RECT 134.005 3.920 134.175 13.770 ;
        RECT 142.285 3.920 142.455 13.770 ;
        RECT 150.565 3.920 150.735 13.770 ;
        RECT 158.845 3.920 159.015 13.770 ;
        RECT 167.125 3.920 167.295 13.770 ;
        RECT 175.405 3.920 175.575 13.770 ;
        RECT 176.055 3.920 176.225 13.770 ;
        RECT 184.335 3.920 184.505 13.770 ;
        RECT 192.615 3.920 192.785 13.770 ;
        RECT 200.895 3.920 201.065 13.770 ;
        RECT 209.175 3.920 209.345 13.770 ;
        RECT 217.455 3.920 217.625 13.770 ;
        RECT 225.735 3.920 225.905 13.770 ;
        RECT 234.015 3.920 234.185 13.770 ;
        RECT 242.295 3.920 242.465 13.770 ;
        RECT 250.575 3.920 250.745 13.770 ;
        RECT 258.855 3.920 259.025 13.770 ;
        RECT 267.135 3.920 267.305 13.770 ;
        RECT 275.415 3.920 275.585 13.770 ;
        RECT 283.695 3.920 283.865 13.770 ;
        RECT 291.975 3.920 292.145 13.770 ;
        RECT 300.255 3.920 300.425 13.770 ;
        RECT 308.535 3.920 308.705 13.770 ;
        RECT 316.815 3.920 316.985 13.770 ;
        RECT 325.095 3.920 325.265 13.770 ;
        RECT 333.375 3.920 333.545 13.770 ;
        RECT 341.655 3.920 341.825 13.770 ;
        RECT 342.325 3.920 342.495 13.770 ;
        RECT 350.605 3.920 350.775 13.770 ;
        RECT 0.855 15.400 1.025 25.250 ;
        RECT 9.135 15.400 9.305 25.250 ;
        RECT 9.805 15.400 9.975 25.250 ;
        RECT 18.085 15.400 18.255 25.250 ;
        RECT 26.365 15.400 26.535 25.250 ;
        RECT 34.645 15.400 34.815 25.250 ;
        RECT 42.925 15.400 43.095 25.250 ;
        RECT 51.205 15.400 51.375 25.250 ;
        RECT 59.485 15.400 59.655 25.250 ;
        RECT 67.765 15.400 67.935 25.250 ;
        RECT 76.045 15.400 76.215 25.250 ;
        RECT 84.325 15.400 84.495 25.250 ;
        RECT 92.605 15.400 92.775 25.250 ;
        RECT 100.885 15.400 101.055 25.250 ;
        RECT 109.165 15.400 109.335 25.250 ;
        RECT 117.445 15.400 117.615 25.250 ;
        RECT 125.725 15.400 125.895 25.250 ;
        RECT 134.005 15.400 134.175 25.250 ;
        RECT 142.285 15.400 142.455 25.250 ;
        RECT 150.565 15.400 150.735 25.250 ;
        RECT 158.845 15.400 159.015 25.250 ;
        RECT 167.125 15.400 167.295 25.250 ;
        RECT 175.405 15.400 175.575 25.250 ;
        RECT 176.055 15.400 176.225 25.250 ;
        RECT 184.335 15.400 184.505 25.250 ;
        RECT 192.615 15.400 192.785 25.250 ;
        RECT 200.895 15.400 201.065 25.250 ;
        RECT 209.175 15.400 209.345 25.250 ;
        RECT 217.455 15.400 217.625 25.250 ;
        RECT 225.735 15.400 225.905 25.250 ;
        RECT 234.015 15.400 234.185 25.250 ;
        RECT 242.295 15.400 242.465 25.250 ;
        RECT 250.575 15.400 250.745 25.250 ;
        RECT 258.855 15.400 259.025 25.250 ;
        RECT 267.135 15.400 267.305 25.250 ;
        RECT 275.415 15.400 275.585 25.250 ;
        RECT 283.695 15.400 283.865 25.250 ;
        RECT 291.975 15.400 292.145 25.250 ;
        RECT 300.255 15.400 300.425 25.250 ;
        RECT 308.535 15.400 308.705 25.250 ;
        RECT 316.815 15.400 316.985 25.250 ;
        RECT 325.095 15.400 325.265 25.250 ;
        RECT 333.375 15.400 333.545 25.250 ;
        RECT 341.655 15.400 341.825 25.250 ;
        RECT 342.325 15.400 342.495 25.250 ;
        RECT 350.605 15.400 350.775 25.250 ;
        RECT 0.775 25.560 9.080 25.730 ;
        RECT 9.725 25.560 175.350 25.730 ;
        RECT 176.280 25.560 341.905 25.730 ;
        RECT 342.550 25.560 350.855 25.730 ;
        RECT 0.855 27.155 1.025 27.485 ;
        RECT 9.135 27.155 9.305 27.485 ;
        RECT 9.805 27.155 9.975 27.485 ;
        RECT 18.085 27.155 18.255 27.485 ;
        RECT 26.365 27.155 26.535 27.485 ;
        RECT 34.645 27.155 34.815 27.485 ;
        RECT 42.925 27.155 43.095 27.485 ;
        RECT 51.205 27.155 51.375 27.485 ;
        RECT 59.485 27.155 59.655 27.485 ;
        RECT 67.765 27.155 67.935 27.485 ;
        RECT 76.045 27.155 76.215 27.485 ;
        RECT 84.325 27.155 84.495 27.485 ;
        RECT 92.605 27.155 92.775 27.485 ;
        RECT 100.885 27.155 101.055 27.485 ;
        RECT 109.165 27.155 109.335 27.485 ;
        RECT 117.445 27.155 117.615 27.485 ;
        RECT 125.725 27.155 125.895 27.485 ;
        RECT 134.005 27.155 134.175 27.485 ;
        RECT 142.285 27.155 142.455 27.485 ;
        RECT 150.565 27.155 150.735 27.485 ;
        RECT 158.845 27.155 159.015 27.485 ;
        RECT 167.125 27.155 167.295 27.485 ;
        RECT 175.405 27.155 175.575 27.485 ;
        RECT 176.055 27.155 176.225 27.485 ;
        RECT 184.335 27.155 184.505 27.485 ;
        RECT 192.615 27.155 192.785 27.485 ;
        RECT 200.895 27.155 201.065 27.485 ;
        RECT 209.175 27.155 209.345 27.485 ;
        RECT 217.455 27.155 217.625 27.485 ;
        RECT 225.735 27.155 225.905 27.485 ;
        RECT 234.015 27.155 234.185 27.485 ;
        RECT 242.295 27.155 242.465 27.485 ;
        RECT 250.575 27.155 250.745 27.485 ;
        RECT 258.855 27.155 259.025 27.485 ;
        RECT 267.135 27.155 267.305 27.485 ;
        RECT 275.415 27.155 275.585 27.485 ;
        RECT 283.695 27.155 283.865 27.485 ;
        RECT 291.975 27.155 292.145 27.485 ;
        RECT 300.255 27.155 300.425 27.485 ;
        RECT 308.535 27.155 308.705 27.485 ;
        RECT 316.815 27.155 316.985 27.485 ;
        RECT 325.095 27.155 325.265 27.485 ;
        RECT 333.375 27.155 333.545 27.485 ;
        RECT 341.655 27.155 341.825 27.485 ;
        RECT 342.325 27.155 342.495 27.485 ;
        RECT 350.605 27.155 350.775 27.485 ;
        RECT 0.775 27.765 9.080 27.935 ;
        RECT 9.725 27.765 175.350 27.935 ;
        RECT 176.280 27.765 341.905 27.935 ;
        RECT 342.550 27.765 350.855 27.935 ;
        RECT 0.180 28.700 351.450 28.990 ;
      LAYER met1 ;
        RECT 0.180 0.470 0.470 28.700 ;
        RECT 351.160 0.470 351.450 28.700 ;
        RECT 0.795 0.775 1.085 1.435 ;
        RECT 9.075 0.775 9.365 1.965 ;
        RECT 9.745 0.775 10.035 1.435 ;
        RECT 18.025 0.775 167.355 1.065 ;
        RECT 184.275 0.775 333.605 1.065 ;
        RECT 341.595 0.775 341.885 1.435 ;
        RECT 342.265 0.775 342.555 1.965 ;
        RECT 350.545 0.775 350.835 1.435 ;
        RECT 18.025 1.065 18.315 1.965 ;
        RECT 34.585 1.065 34.875 1.965 ;
        RECT 51.145 1.065 51.435 1.965 ;
        RECT 67.705 1.065 67.995 1.965 ;
        RECT 84.265 1.065 84.555 1.965 ;
        RECT 100.825 1.065 101.115 1.965 ;
        RECT 117.385 1.065 117.675 1.965 ;
        RECT 133.945 1.065 134.235 1.965 ;
        RECT 150.505 1.065 150.795 1.965 ;
        RECT 167.065 1.065 167.355 1.965 ;
        RECT 184.275 1.065 184.565 1.965 ;
        RECT 200.835 1.065 201.125 1.965 ;
        RECT 217.395 1.065 217.685 1.965 ;
        RECT 233.955 1.065 234.245 1.965 ;
        RECT 250.515 1.065 250.805 1.965 ;
        RECT 267.075 1.065 267.365 1.965 ;
        RECT 283.635 1.065 283.925 1.965 ;
        RECT 300.195 1.065 300.485 1.965 ;
        RECT 316.755 1.065 317.045 1.965 ;
        RECT 333.315 1.065 333.605 1.965 ;
        RECT 0.795 1.735 1.085 2.620 ;
        RECT 9.745 1.735 10.035 2.330 ;
        RECT 26.305 1.735 26.595 2.330 ;
        RECT 42.865 1.735 43.155 2.330 ;
        RECT 59.425 1.735 59.715 2.330 ;
        RECT 75.985 1.735 76.275 2.330 ;
        RECT 92.545 1.735 92.835 2.330 ;
        RECT 109.105 1.735 109.395 2.330 ;
        RECT 125.665 1.735 125.955 2.330 ;
        RECT 142.225 1.735 142.515 2.330 ;
        RECT 158.785 1.735 159.075 2.330 ;
        RECT 175.345 1.735 175.635 2.330 ;
        RECT 175.995 1.735 176.285 2.330 ;
        RECT 192.555 1.735 192.845 2.330 ;
        RECT 209.115 1.735 209.405 2.330 ;
        RECT 225.675 1.735 225.965 2.330 ;
        RECT 242.235 1.735 242.525 2.330 ;
        RECT 258.795 1.735 259.085 2.330 ;
        RECT 275.355 1.735 275.645 2.330 ;
        RECT 291.915 1.735 292.205 2.330 ;
        RECT 308.475 1.735 308.765 2.330 ;
        RECT 325.035 1.735 325.325 2.330 ;
        RECT 341.595 1.735 341.885 2.330 ;
        RECT 350.545 1.735 350.835 2.620 ;
        RECT 9.745 2.330 175.635 2.620 ;
        RECT 175.995 2.330 341.885 2.620 ;
        RECT 0.795 2.980 1.085 3.640 ;
        RECT 9.075 2.980 9.365 13.640 ;
        RECT 9.745 2.980 10.035 3.640 ;
        RECT 18.025 2.980 167.355 3.270 ;
        RECT 184.275 2.980 333.605 3.270 ;
        RECT 341.595 2.980 341.885 3.640 ;
        RECT 342.265 2.980 342.555 13.640 ;
        RECT 350.545 2.980 350.835 3.640 ;
        RECT 18.025 3.270 18.315 13.640 ;
        RECT 34.585 3.270 34.875 13.640 ;
        RECT 51.145 3.270 51.435 13.640 ;
        RECT 67.705 3.270 67.995 13.640 ;
        RECT 84.265 3.270 84.555 13.640 ;
        RECT 100.825 3.270 101.115 13.640 ;
        RECT 117.385 3.270 117.675 13.640 ;
        RECT 133.945 3.270 134.235 13.640 ;
        RECT 150.505 3.270 150.795 13.640 ;
        RECT 167.065 3.270 167.355 13.640 ;
        RECT 184.275 3.270 184.565 13.640 ;
        RECT 200.835 3.270 201.125 13.640 ;
        RECT 217.395 3.270 217.685 13.640 ;
        RECT 233.955 3.270 234.245 13.640 ;
        RECT 250.515 3.270 250.805 13.640 ;
        RECT 267.075 3.270 267.365 13.640 ;
        RECT 283.635 3.270 283.925 13.640 ;
        RECT 300.195 3.270 300.485 13.640 ;
        RECT 316.755 3.270 317.045 13.640 ;
        RECT 333.315 3.270 333.605 13.640 ;
        RECT 0.795 4.050 1.085 14.405 ;
        RECT 9.745 4.050 10.035 14.115 ;
        RECT 26.305 4.050 26.595 14.115 ;
        RECT 42.865 4.050 43.155 14.115 ;
        RECT 59.425 4.050 59.715 14.115 ;
        RECT 75.985 4.050 76.275 14.115 ;
        RECT 92.545 4.050 92.835 14.115 ;
        RECT 109.105 4.050 109.395 14.115 ;
        RECT 125.665 4.050 125.955 14.115 ;
        RECT 142.225 4.050 142.515 14.115 ;
        RECT 158.785 4.050 159.075 14.115 ;
        RECT 175.345 4.050 175.635 14.115 ;
        RECT 175.995 4.050 176.285 14.115 ;
        RECT 192.555 4.050 192.845 14.115 ;
        RECT 209.115 4.050 209.405 14.115 ;
        RECT 225.675 4.050 225.965 14.115 ;
        RECT 242.235 4.050 242.525 14.115 ;
        RECT 258.795 4.050 259.085 14.115 ;
        RECT 275.355 4.050 275.645 14.115 ;
        RECT 291.915 4.050 292.205 14.115 ;
        RECT 308.475 4.050 308.765 14.115 ;
        RECT 325.035 4.050 325.325 14.115 ;
        RECT 341.595 4.050 341.885 14.115 ;
        RECT 350.545 4.050 350.835 14.405 ;
        RECT 9.745 14.115 175.635 14.405 ;
        RECT 175.995 14.115 341.885 14.405 ;
        RECT 0.795 14.765 1.085 25.120 ;
        RECT 9.745 14.765 175.635 15.055 ;
        RECT 175.995 14.765 341.885 15.055 ;
        RECT 350.545 14.765 350.835 25.120 ;
        RECT 9.745 15.055 10.035 25.120 ;
        RECT 26.305 15.055 26.595 25.120 ;
        RECT 42.865 15.055 43.155 25.120 ;
        RECT 59.425 15.055 59.715 25.120 ;
        RECT 75.985 15.055 76.275 25.120 ;
        RECT 92.545 15.055 92.835 25.120 ;
        RECT 109.105 15.055 109.395 25.120 ;
        RECT 125.665 15.055 125.955 25.120 ;
        RECT 142.225 15.055 142.515 25.120 ;
        RECT 158.785 15.055 159.075 25.120 ;
        RECT 175.345 15.055 175.635 25.120 ;
        RECT 175.995 15.055 176.285 25.120 ;
        RECT 192.555 15.055 192.845 25.120 ;
        RECT 209.115 15.055 209.405 25.120 ;
        RECT 225.675 15.055 225.965 25.120 ;
        RECT 242.235 15.055 242.525 25.120 ;
        RECT 258.795 15.055 259.085 25.120 ;
        RECT 275.355 15.055 275.645 25.120 ;
        RECT 291.915 15.055 292.205 25.120 ;
        RECT 308.475 15.055 308.765 25.120 ;
        RECT 325.035 15.055 325.325 25.120 ;
        RECT 341.595 15.055 341.885 25.120 ;
        RECT 9.075 15.530 9.365 26.190 ;
        RECT 18.025 15.530 18.315 25.900 ;
        RECT 34.585 15.530 34.875 25.900 ;
        RECT 51.145 15.530 51.435 25.900 ;
        RECT 67.705 15.530 67.995 25.900 ;
        RECT 84.265 15.530 84.555 25.900 ;
        RECT 100.825 15.530 101.115 25.900 ;
        RECT 117.385 15.530 117.675 25.900 ;
        RECT 133.945 15.530 134.235 25.900 ;
        RECT 150.505 15.530 150.795 25.900 ;
        RECT 167.065 15.530 167.355 25.900 ;
        RECT 184.275 15.530 184.565 25.900 ;
        RECT 200.835 15.530 201.125 25.900 ;
        RECT 217.395 15.530 217.685 25.900 ;
        RECT 233.955 15.530 234.245 25.900 ;
        RECT 250.515 15.530 250.805 25.900 ;
        RECT 267.075 15.530 267.365 25.900 ;
        RECT 283.635 15.530 283.925 25.900 ;
        RECT 300.195 15.530 300.485 25.900 ;
        RECT 316.755 15.530 317.045 25.900 ;
        RECT 333.315 15.530 333.605 25.900 ;
        RECT 342.265 15.530 342.555 26.190 ;
        RECT 0.795 25.530 1.085 26.190 ;
        RECT 9.745 25.530 10.035 26.190 ;
        RECT 341.595 25.530 341.885 26.190 ;
        RECT 350.545 25.530 350.835 26.190 ;
        RECT 18.025 25.900 167.355 26.190 ;
        RECT 184.275 25.900 333.605 26.190 ;
        RECT 0.795 26.550 1.085 27.435 ;
        RECT 9.745 26.550 175.635 26.840 ;
        RECT 175.995 26.550 341.885 26.840 ;
        RECT 350.545 26.550 350.835 27.435 ;
        RECT 9.745 26.840 10.035 27.435 ;
        RECT 26.305 26.840 26.595 27.435 ;
        RECT 42.865 26.840 43.155 27.435 ;
        RECT 59.425 26.840 59.715 27.435 ;
        RECT 75.985 26.840 76.275 27.435 ;
        RECT 92.545 26.840 92.835 27.435 ;
        RECT 109.105 26.840 109.395 27.435 ;
        RECT 125.665 26.840 125.955 27.435 ;
        RECT 142.225 26.840 142.515 27.435 ;
        RECT 158.785 26.840 159.075 27.435 ;
        RECT 175.345 26.840 175.635 27.435 ;
        RECT 175.995 26.840 176.285 27.435 ;
        RECT 192.555 26.840 192.845 27.435 ;
        RECT 209.115 26.840 209.405 27.435 ;
        RECT 225.675 26.840 225.965 27.435 ;
        RECT 242.235 26.840 242.525 27.435 ;
        RECT 258.795 26.840 259.085 27.435 ;
        RECT 275.355 26.840 275.645 27.435 ;
        RECT 291.915 26.840 292.205 27.435 ;
        RECT 308.475 26.840 308.765 27.435 ;
        RECT 325.035 26.840 325.325 27.435 ;
        RECT 341.595 26.840 341.885 27.435 ;
        RECT 9.075 27.205 9.365 28.395 ;
        RECT 18.025 27.205 18.315 28.105 ;
        RECT 34.585 27.205 34.875 28.105 ;
        RECT 51.145 27.205 51.435 28.105 ;
        RECT 67.705 27.205 67.995 28.105 ;
        RECT 84.265 27.205 84.555 28.105 ;
        RECT 100.825 27.205 101.115 28.105 ;
        RECT 117.385 27.205 117.675 28.105 ;
        RECT 133.945 27.205 134.235 28.105 ;
        RECT 150.505 27.205 150.795 28.105 ;
        RECT 167.065 27.205 167.355 28.105 ;
        RECT 184.275 27.205 184.565 28.105 ;
        RECT 200.835 27.205 201.125 28.105 ;
        RECT 217.395 27.205 217.685 28.105 ;
        RECT 233.955 27.205 234.245 28.105 ;
        RECT 250.515 27.205 250.805 28.105 ;
        RECT 267.075 27.205 267.365 28.105 ;
        RECT 283.635 27.205 283.925 28.105 ;
        RECT 300.195 27.205 300.485 28.105 ;
        RECT 316.755 27.205 317.045 28.105 ;
        RECT 333.315 27.205 333.605 28.105 ;
        RECT 342.265 27.205 342.555 28.395 ;
        RECT 0.795 27.735 1.085 28.395 ;
        RECT 9.745 27.735 10.035 28.395 ;
        RECT 341.595 27.735 341.885 28.395 ;
        RECT 350.545 27.735 350.835 28.395 ;
        RECT 18.025 28.105 167.355 28.395 ;
        RECT 184.275 28.105 333.605 28.395 ;
        RECT 0.180 28.700 351.450 28.990 ;
      LAYER met2 ;
        RECT 0.810 0.165 1.070 0.775 ;
        RECT 9.760 0.165 10.020 0.775 ;
        RECT 341.610 0.165 341.870 0.775 ;
        RECT 350.560 0.165 350.820 0.775 ;
        RECT 0.810 0.775 9.350 1.095 ;
        RECT 9.760 0.775 18.300 1.095 ;
        RECT 333.330 0.775 341.870 1.095 ;
        RECT 342.280 0.775 350.820 1.095 ;
        RECT 0.810 1.095 1.070 2.620 ;
        RECT 9.760 1.095 10.020 2.620 ;
        RECT 341.610 1.095 341.870 2.620 ;
        RECT 350.560 1.095 350.820 2.620 ;
        RECT 0.195 2.980 9.350 3.300 ;
        RECT 9.760 2.980 10.930 3.300 ;
        RECT 17.585 2.980 18.300 3.300 ;
        RECT 333.330 2.980 334.045 3.300 ;
        RECT 340.700 2.980 341.870 3.300 ;
        RECT 342.280 2.980 351.435 3.300 ;
        RECT 0.810 3.300 1.070 14.405 ;
        RECT 10.670 3.300 10.930 13.770 ;
        RECT 17.585 3.300 17.845 13.140 ;
        RECT 333.785 3.300 334.045 15.660 ;
        RECT 340.700 3.300 340.960 15.030 ;
        RECT 350.560 3.300 350.820 14.405 ;
        RECT 17.530 13.140 17.900 13.510 ;
        RECT 333.275 13.140 333.645 13.510 ;
        RECT 333.330 13.510 333.590 26.190 ;
        RECT 10.615 13.770 10.985 14.140 ;
        RECT 341.100 13.770 341.470 14.140 ;
        RECT 9.760 14.085 10.020 14.400 ;
        RECT 341.610 14.085 341.870 14.400 ;
        RECT 341.155 14.140 341.415 25.870 ;
        RECT 9.705 14.400 10.075 14.770 ;
        RECT 341.555 14.400 341.925 14.770 ;
        RECT 0.810 14.765 1.070 25.870 ;
        RECT 350.560 14.765 350.820 25.870 ;
        RECT 9.760 14.770 10.020 15.085 ;
        RECT 341.610 14.770 341.870 15.085 ;
        RECT 10.160 15.030 10.530 15.400 ;
        RECT 340.645 15.030 341.015 15.400 ;
        RECT 10.215 15.400 10.475 25.870 ;
        RECT 17.985 15.660 18.355 16.030 ;
        RECT 333.730 15.660 334.100 16.030 ;
        RECT 18.040 16.030 18.300 26.190 ;
        RECT 0.195 25.870 9.350 26.190 ;
        RECT 9.760 25.870 10.475 26.190 ;
        RECT 341.155 25.870 341.870 26.190 ;
        RECT 342.280 25.870 351.435 26.190 ;
        RECT 0.810 26.550 1.070 28.075 ;
        RECT 9.760 26.550 10.020 28.075 ;
        RECT 341.610 26.550 341.870 28.075 ;
        RECT 350.560 26.550 350.820 28.075 ;
        RECT 0.810 28.075 9.350 28.395 ;
        RECT 9.760 28.075 18.300 28.395 ;
        RECT 333.330 28.075 341.870 28.395 ;
        RECT 342.280 28.075 350.820 28.395 ;
        RECT 0.810 28.395 1.070 29.005 ;
        RECT 9.760 28.395 10.020 29.005 ;
        RECT 341.610 28.395 341.870 29.005 ;
        RECT 350.560 28.395 350.820 29.005 ;
  END
END matched_pair

END LIBRARY
