VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO matched_pair_n
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 351.180 BY 28.540 ;
  PIN d1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 9.545 15.365 341.635 15.695 ;
    END
  END d1
  PIN d2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 9.545 12.845 341.635 13.175 ;
    END
  END d2
  PIN g1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 9.545 14.735 341.635 15.065 ;
    END
  END g1
  PIN g2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 9.545 13.475 341.635 13.805 ;
    END
  END g2
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 9.545 14.105 341.635 14.435 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 351.055 0.415 ;
    END
  END b
  OBS
      LAYER li1 ;
        RECT 0.125 0.125 351.055 0.415 ;
        RECT 0.125 0.415 0.415 28.125 ;
        RECT 350.765 0.415 351.055 28.125 ;
        RECT 0.685 1.145 8.990 1.315 ;
        RECT 9.545 1.145 175.170 1.315 ;
        RECT 176.010 1.145 341.635 1.315 ;
        RECT 342.190 1.145 350.495 1.315 ;
        RECT 0.765 1.550 0.935 1.880 ;
        RECT 9.045 1.550 9.215 1.880 ;
        RECT 9.625 1.550 9.795 1.880 ;
        RECT 17.905 1.550 18.075 1.880 ;
        RECT 26.185 1.550 26.355 1.880 ;
        RECT 34.465 1.550 34.635 1.880 ;
        RECT 42.745 1.550 42.915 1.880 ;
        RECT 51.025 1.550 51.195 1.880 ;
        RECT 59.305 1.550 59.475 1.880 ;
        RECT 67.585 1.550 67.755 1.880 ;
        RECT 75.865 1.550 76.035 1.880 ;
        RECT 84.145 1.550 84.315 1.880 ;
        RECT 92.425 1.550 92.595 1.880 ;
        RECT 100.705 1.550 100.875 1.880 ;
        RECT 108.985 1.550 109.155 1.880 ;
        RECT 117.265 1.550 117.435 1.880 ;
        RECT 125.545 1.550 125.715 1.880 ;
        RECT 133.825 1.550 133.995 1.880 ;
        RECT 142.105 1.550 142.275 1.880 ;
        RECT 150.385 1.550 150.555 1.880 ;
        RECT 158.665 1.550 158.835 1.880 ;
        RECT 166.945 1.550 167.115 1.880 ;
        RECT 175.225 1.550 175.395 1.880 ;
        RECT 175.785 1.550 175.955 1.880 ;
        RECT 184.065 1.550 184.235 1.880 ;
        RECT 192.345 1.550 192.515 1.880 ;
        RECT 200.625 1.550 200.795 1.880 ;
        RECT 208.905 1.550 209.075 1.880 ;
        RECT 217.185 1.550 217.355 1.880 ;
        RECT 225.465 1.550 225.635 1.880 ;
        RECT 233.745 1.550 233.915 1.880 ;
        RECT 242.025 1.550 242.195 1.880 ;
        RECT 250.305 1.550 250.475 1.880 ;
        RECT 258.585 1.550 258.755 1.880 ;
        RECT 266.865 1.550 267.035 1.880 ;
        RECT 275.145 1.550 275.315 1.880 ;
        RECT 283.425 1.550 283.595 1.880 ;
        RECT 291.705 1.550 291.875 1.880 ;
        RECT 299.985 1.550 300.155 1.880 ;
        RECT 308.265 1.550 308.435 1.880 ;
        RECT 316.545 1.550 316.715 1.880 ;
        RECT 324.825 1.550 324.995 1.880 ;
        RECT 333.105 1.550 333.275 1.880 ;
        RECT 341.385 1.550 341.555 1.880 ;
        RECT 341.965 1.550 342.135 1.880 ;
        RECT 350.245 1.550 350.415 1.880 ;
        RECT 0.685 3.215 8.990 3.385 ;
        RECT 9.545 3.215 175.170 3.385 ;
        RECT 176.010 3.215 341.635 3.385 ;
        RECT 342.190 3.215 350.495 3.385 ;
        RECT 0.765 3.650 0.935 13.500 ;
        RECT 9.045 3.650 9.215 13.500 ;
        RECT 9.625 3.650 9.795 13.500 ;
        RECT 17.905 3.650 18.075 13.500 ;
        RECT 26.185 3.650 26.355 13.500 ;
        RECT 34.465 3.650 34.635 13.500 ;
        RECT 42.745 3.650 42.915 13.500 ;
        RECT 51.025 3.650 51.195 13.500 ;
        RECT 59.305 3.650 59.475 13.500 ;
        RECT 67.585 3.650 67.755 13.500 ;
        RECT 75.865 3.650 76.035 13.500 ;
        RECT 84.145 3.650 84.315 13.500 ;
        RECT 92.425 3.650 92.595 13.500 ;
        RECT 100.705 3.650 100.875 13.500 ;
        RECT 108.985 3.650 109.155 13.500 ;
        RECT 117.265 3.650 117.435 13.500 ;
        RECT 125.545 3.650 125.715 13.500 ;
        RECT 133.825 3.650 133.995 13.500 ;
        RECT 142.105 3.650 142.275 13.500 ;
        RECT 150.385 3.650 150.555 13.500 ;
        RECT 158.665 3.650 158.835 13.500 ;
        RECT 166.945 3.650 167.115 13.500 ;
        RECT 175.225 3.650 175.395 13.500 ;
        RECT 175.785 3.650 175.955 13.500 ;
        RECT 184.065 3.650 184.235 13.500 ;
        RECT 192.345 3.650 192.515 13.500 ;
        RECT 200.625 3.650 200.795 13.500 ;
        RECT 208.905 3.650 209.075 13.500 ;
        RECT 217.185 3.650 217.355 13.500 ;
        RECT 225.465 3.650 225.635 13.500 ;
        RECT 233.745 3.650 233.915 13.500 ;
        RECT 242.025 3.650 242.195 13.500 ;
        RECT 250.305 3.650 250.475 13.500 ;
        RECT 258.585 3.650 258.755 13.500 ;
        RECT 266.865 3.650 267.035 13.500 ;
        RECT 275.145 3.650 275.315 13.500 ;
        RECT 283.425 3.650 283.595 13.500 ;
        RECT 291.705 3.650 291.875 13.500 ;
        RECT 299.985 3.650 300.155 13.500 ;
        RECT 308.265 3.650 308.435 13.500 ;
        RECT 316.545 3.650 316.715 13.500 ;
        RECT 324.825 3.650 324.995 13.500 ;
        RECT 333.105 3.650 333.275 13.500 ;
        RECT 341.385 3.650 341.555 13.500 ;
        RECT 341.965 3.650 342.135 13.500 ;
        RECT 350.245 3.650 350.415 13.500 ;
        RECT 0.765 15.040 0.935 24.890 ;
        RECT 9.045 15.040 9.215 24.890 ;
        RECT 9.625 15.040 9.795 24.890 ;
        RECT 17.905 15.040 18.075 24.890 ;
        RECT 26.185 15.040 26.355 24.890 ;
        RECT 34.465 15.040 34.635 24.890 ;
        RECT 42.745 15.040 42.915 24.890 ;
        RECT 51.025 15.040 51.195 24.890 ;
        RECT 59.305 15.040 59.475 24.890 ;
        RECT 67.585 15.040 67.755 24.890 ;
        RECT 75.865 15.040 76.035 24.890 ;
        RECT 84.145 15.040 84.315 24.890 ;
        RECT 92.425 15.040 92.595 24.890 ;
        RECT 100.705 15.040 100.875 24.890 ;
        RECT 108.985 15.040 109.155 24.890 ;
        RECT 117.265 15.040 117.435 24.890 ;
        RECT 125.545 15.040 125.715 24.890 ;
        RECT 133.825 15.040 133.995 24.890 ;
        RECT 142.105 15.040 142.275 24.890 ;
        RECT 150.385 15.040 150.555 24.890 ;
        RECT 158.665 15.040 158.835 24.890 ;
        RECT 166.945 15.040 167.115 24.890 ;
        RECT 175.225 15.040 175.395 24.890 ;
        RECT 175.785 15.040 175.955 24.890 ;
        RECT 184.065 15.040 184.235 24.890 ;
        RECT 192.345 15.040 192.515 24.890 ;
        RECT 200.625 15.040 200.795 24.890 ;
        RECT 208.905 15.040 209.075 24.890 ;
        RECT 217.185 15.040 217.355 24.890 ;
        RECT 225.465 15.040 225.635 24.890 ;
        RECT 233.745 15.040 233.915 24.890 ;
        RECT 242.025 15.040 242.195 24.890 ;
        RECT 250.305 15.040 250.475 24.890 ;
        RECT 258.585 15.040 258.755 24.890 ;
        RECT 266.865 15.040 267.035 24.890 ;
        RECT 275.145 15.040 275.315 24.890 ;
        RECT 283.425 15.040 283.595 24.890 ;
        RECT 291.705 15.040 291.875 24.890 ;
        RECT 299.985 15.040 300.155 24.890 ;
        RECT 308.265 15.040 308.435 24.890 ;
        RECT 316.545 15.040 316.715 24.890 ;
        RECT 324.825 15.040 324.995 24.890 ;
        RECT 333.105 15.040 333.275 24.890 ;
        RECT 341.385 15.040 341.555 24.890 ;
        RECT 341.965 15.040 342.135 24.890 ;
        RECT 350.245 15.040 350.415 24.890 ;
        RECT 0.685 25.155 8.990 25.325 ;
        RECT 9.545 25.155 175.170 25.325 ;
        RECT 176.010 25.155 341.635 25.325 ;
        RECT 342.190 25.155 350.495 25.325 ;
        RECT 0.765 26.660 0.935 26.990 ;
        RECT 9.045 26.660 9.215 26.990 ;
        RECT 9.625 26.660 9.795 26.990 ;
        RECT 17.905 26.660 18.075 26.990 ;
        RECT 26.185 26.660 26.355 26.990 ;
        RECT 34.465 26.660 34.635 26.990 ;
        RECT 42.745 26.660 42.915 26.990 ;
        RECT 51.025 26.660 51.195 26.990 ;
        RECT 59.305 26.660 59.475 26.990 ;
        RECT 67.585 26.660 67.755 26.990 ;
        RECT 75.865 26.660 76.035 26.990 ;
        RECT 84.145 26.660 84.315 26.990 ;
        RECT 92.425 26.660 92.595 26.990 ;
        RECT 100.705 26.660 100.875 26.990 ;
        RECT 108.985 26.660 109.155 26.990 ;
        RECT 117.265 26.660 117.435 26.990 ;
        RECT 125.545 26.660 125.715 26.990 ;
        RECT 133.825 26.660 133.995 26.990 ;
        RECT 142.105 26.660 142.275 26.990 ;
        RECT 150.385 26.660 150.555 26.990 ;
        RECT 158.665 26.660 158.835 26.990 ;
        RECT 166.945 26.660 167.115 26.990 ;
        RECT 175.225 26.660 175.395 26.990 ;
        RECT 175.785 26.660 175.955 26.990 ;
        RECT 184.065 26.660 184.235 26.990 ;
        RECT 192.345 26.660 192.515 26.990 ;
        RECT 200.625 26.660 200.795 26.990 ;
        RECT 208.905 26.660 209.075 26.990 ;
        RECT 217.185 26.660 217.355 26.990 ;
        RECT 225.465 26.660 225.635 26.990 ;
        RECT 233.745 26.660 233.915 26.990 ;
        RECT 242.025 26.660 242.195 26.990 ;
        RECT 250.305 26.660 250.475 26.990 ;
        RECT 258.585 26.660 258.755 26.990 ;
        RECT 266.865 26.660 267.035 26.990 ;
        RECT 275.145 26.660 275.315 26.990 ;
        RECT 283.425 26.660 283.595 26.990 ;
        RECT 291.705 26.660 291.875 26.990 ;
        RECT 299.985 26.660 300.155 26.990 ;
        RECT 308.265 26.660 308.435 26.990 ;
        RECT 316.545 26.660 316.715 26.990 ;
        RECT 324.825 26.660 324.995 26.990 ;
        RECT 333.105 26.660 333.275 26.990 ;
        RECT 341.385 26.660 341.555 26.990 ;
        RECT 341.965 26.660 342.135 26.990 ;
        RECT 350.245 26.660 350.415 26.990 ;
        RECT 0.685 27.225 8.990 27.395 ;
        RECT 9.545 27.225 175.170 27.395 ;
        RECT 176.010 27.225 341.635 27.395 ;
        RECT 342.190 27.225 350.495 27.395 ;
        RECT 0.125 28.125 351.055 28.415 ;
      LAYER met1 ;
        RECT 0.125 0.415 0.415 28.125 ;
        RECT 350.765 0.415 351.055 28.125 ;
        RECT 0.705 0.685 0.995 1.345 ;
        RECT 8.985 0.685 9.275 1.830 ;
        RECT 9.565 0.685 9.855 1.345 ;
        RECT 17.845 0.685 167.175 0.975 ;
        RECT 184.005 0.685 333.335 0.975 ;
        RECT 341.325 0.685 341.615 1.345 ;
        RECT 341.905 0.685 342.195 1.830 ;
        RECT 350.185 0.685 350.475 1.345 ;
        RECT 17.845 0.975 18.135 1.830 ;
        RECT 34.405 0.975 34.695 1.830 ;
        RECT 50.965 0.975 51.255 1.830 ;
        RECT 67.525 0.975 67.815 1.830 ;
        RECT 84.085 0.975 84.375 1.830 ;
        RECT 100.645 0.975 100.935 1.830 ;
        RECT 117.205 0.975 117.495 1.830 ;
        RECT 133.765 0.975 134.055 1.830 ;
        RECT 150.325 0.975 150.615 1.830 ;
        RECT 166.885 0.975 167.175 1.830 ;
        RECT 184.005 0.975 184.295 1.830 ;
        RECT 200.565 0.975 200.855 1.830 ;
        RECT 217.125 0.975 217.415 1.830 ;
        RECT 233.685 0.975 233.975 1.830 ;
        RECT 250.245 0.975 250.535 1.830 ;
        RECT 266.805 0.975 267.095 1.830 ;
        RECT 283.365 0.975 283.655 1.830 ;
        RECT 299.925 0.975 300.215 1.830 ;
        RECT 316.485 0.975 316.775 1.830 ;
        RECT 333.045 0.975 333.335 1.830 ;
        RECT 0.705 1.600 0.995 2.485 ;
        RECT 9.565 1.600 9.855 2.195 ;
        RECT 26.125 1.600 26.415 2.195 ;
        RECT 42.685 1.600 42.975 2.195 ;
        RECT 59.245 1.600 59.535 2.195 ;
        RECT 75.805 1.600 76.095 2.195 ;
        RECT 92.365 1.600 92.655 2.195 ;
        RECT 108.925 1.600 109.215 2.195 ;
        RECT 125.485 1.600 125.775 2.195 ;
        RECT 142.045 1.600 142.335 2.195 ;
        RECT 158.605 1.600 158.895 2.195 ;
        RECT 175.165 1.600 175.455 2.195 ;
        RECT 175.725 1.600 176.015 2.195 ;
        RECT 192.285 1.600 192.575 2.195 ;
        RECT 208.845 1.600 209.135 2.195 ;
        RECT 225.405 1.600 225.695 2.195 ;
        RECT 241.965 1.600 242.255 2.195 ;
        RECT 258.525 1.600 258.815 2.195 ;
        RECT 275.085 1.600 275.375 2.195 ;
        RECT 291.645 1.600 291.935 2.195 ;
        RECT 308.205 1.600 308.495 2.195 ;
        RECT 324.765 1.600 325.055 2.195 ;
        RECT 341.325 1.600 341.615 2.195 ;
        RECT 350.185 1.600 350.475 2.485 ;
        RECT 9.565 2.195 175.455 2.485 ;
        RECT 175.725 2.195 341.615 2.485 ;
        RECT 0.705 2.755 0.995 3.415 ;
        RECT 8.985 2.755 9.275 13.370 ;
        RECT 9.565 2.755 9.855 3.415 ;
        RECT 17.845 2.755 167.175 3.045 ;
        RECT 184.005 2.755 333.335 3.045 ;
        RECT 341.325 2.755 341.615 3.415 ;
        RECT 341.905 2.755 342.195 13.370 ;
        RECT 350.185 2.755 350.475 3.415 ;
        RECT 17.845 3.045 18.135 13.370 ;
        RECT 34.405 3.045 34.695 13.370 ;
        RECT 50.965 3.045 51.255 13.370 ;
        RECT 67.525 3.045 67.815 13.370 ;
        RECT 84.085 3.045 84.375 13.370 ;
        RECT 100.645 3.045 100.935 13.370 ;
        RECT 117.205 3.045 117.495 13.370 ;
        RECT 133.765 3.045 134.055 13.370 ;
        RECT 150.325 3.045 150.615 13.370 ;
        RECT 166.885 3.045 167.175 13.370 ;
        RECT 184.005 3.045 184.295 13.370 ;
        RECT 200.565 3.045 200.855 13.370 ;
        RECT 217.125 3.045 217.415 13.370 ;
        RECT 233.685 3.045 233.975 13.370 ;
        RECT 250.245 3.045 250.535 13.370 ;
        RECT 266.805 3.045 267.095 13.370 ;
        RECT 283.365 3.045 283.655 13.370 ;
        RECT 299.925 3.045 300.215 13.370 ;
        RECT 316.485 3.045 316.775 13.370 ;
        RECT 333.045 3.045 333.335 13.370 ;
        RECT 0.705 3.780 0.995 14.135 ;
        RECT 9.565 3.780 9.855 13.845 ;
        RECT 26.125 3.780 26.415 13.845 ;
        RECT 42.685 3.780 42.975 13.845 ;
        RECT 59.245 3.780 59.535 13.845 ;
        RECT 75.805 3.780 76.095 13.845 ;
        RECT 92.365 3.780 92.655 13.845 ;
        RECT 108.925 3.780 109.215 13.845 ;
        RECT 125.485 3.780 125.775 13.845 ;
        RECT 142.045 3.780 142.335 13.845 ;
        RECT 158.605 3.780 158.895 13.845 ;
        RECT 175.165 3.780 175.455 13.845 ;
        RECT 175.725 3.780 176.015 13.845 ;
        RECT 192.285 3.780 192.575 13.845 ;
        RECT 208.845 3.780 209.135 13.845 ;
        RECT 225.405 3.780 225.695 13.845 ;
        RECT 241.965 3.780 242.255 13.845 ;
        RECT 258.525 3.780 258.815 13.845 ;
        RECT 275.085 3.780 275.375 13.845 ;
        RECT 291.645 3.780 291.935 13.845 ;
        RECT 308.205 3.780 308.495 13.845 ;
        RECT 324.765 3.780 325.055 13.845 ;
        RECT 341.325 3.780 341.615 13.845 ;
        RECT 350.185 3.780 350.475 14.135 ;
        RECT 9.565 13.845 175.455 14.135 ;
        RECT 175.725 13.845 341.615 14.135 ;
        RECT 0.705 14.405 0.995 24.760 ;
        RECT 9.565 14.405 175.455 14.695 ;
        RECT 175.725 14.405 341.615 14.695 ;
        RECT 350.185 14.405 350.475 24.760 ;
        RECT 9.565 14.695 9.855 24.760 ;
        RECT 26.125 14.695 26.415 24.760 ;
        RECT 42.685 14.695 42.975 24.760 ;
        RECT 59.245 14.695 59.535 24.760 ;
        RECT 75.805 14.695 76.095 24.760 ;
        RECT 92.365 14.695 92.655 24.760 ;
        RECT 108.925 14.695 109.215 24.760 ;
        RECT 125.485 14.695 125.775 24.760 ;
        RECT 142.045 14.695 142.335 24.760 ;
        RECT 158.605 14.695 158.895 24.760 ;
        RECT 175.165 14.695 175.455 24.760 ;
        RECT 175.725 14.695 176.015 24.760 ;
        RECT 192.285 14.695 192.575 24.760 ;
        RECT 208.845 14.695 209.135 24.760 ;
        RECT 225.405 14.695 225.695 24.760 ;
        RECT 241.965 14.695 242.255 24.760 ;
        RECT 258.525 14.695 258.815 24.760 ;
        RECT 275.085 14.695 275.375 24.760 ;
        RECT 291.645 14.695 291.935 24.760 ;
        RECT 308.205 14.695 308.495 24.760 ;
        RECT 324.765 14.695 325.055 24.760 ;
        RECT 341.325 14.695 341.615 24.760 ;
        RECT 8.985 15.170 9.275 25.785 ;
        RECT 17.845 15.170 18.135 25.495 ;
        RECT 34.405 15.170 34.695 25.495 ;
        RECT 50.965 15.170 51.255 25.495 ;
        RECT 67.525 15.170 67.815 25.495 ;
        RECT 84.085 15.170 84.375 25.495 ;
        RECT 100.645 15.170 100.935 25.495 ;
        RECT 117.205 15.170 117.495 25.495 ;
        RECT 133.765 15.170 134.055 25.495 ;
        RECT 150.325 15.170 150.615 25.495 ;
        RECT 166.885 15.170 167.175 25.495 ;
        RECT 184.005 15.170 184.295 25.495 ;
        RECT 200.565 15.170 200.855 25.495 ;
        RECT 217.125 15.170 217.415 25.495 ;
        RECT 233.685 15.170 233.975 25.495 ;
        RECT 250.245 15.170 250.535 25.495 ;
        RECT 266.805 15.170 267.095 25.495 ;
        RECT 283.365 15.170 283.655 25.495 ;
        RECT 299.925 15.170 300.215 25.495 ;
        RECT 316.485 15.170 316.775 25.495 ;
        RECT 333.045 15.170 333.335 25.495 ;
        RECT 341.905 15.170 342.195 25.785 ;
        RECT 0.705 25.125 0.995 25.785 ;
        RECT 9.565 25.125 9.855 25.785 ;
        RECT 341.325 25.125 341.615 25.785 ;
        RECT 350.185 25.125 350.475 25.785 ;
        RECT 17.845 25.495 167.175 25.785 ;
        RECT 184.005 25.495 333.335 25.785 ;
        RECT 0.705 26.055 0.995 26.940 ;
        RECT 9.565 26.055 175.455 26.345 ;
        RECT 175.725 26.055 341.615 26.345 ;
        RECT 350.185 26.055 350.475 26.940 ;
        RECT 9.565 26.345 9.855 26.940 ;
        RECT 26.125 26.345 26.415 26.940 ;
        RECT 42.685 26.345 42.975 26.940 ;
        RECT 59.245 26.345 59.535 26.940 ;
        RECT 75.805 26.345 76.095 26.940 ;
        RECT 92.365 26.345 92.655 26.940 ;
        RECT 108.925 26.345 109.215 26.940 ;
        RECT 125.485 26.345 125.775 26.940 ;
        RECT 142.045 26.345 142.335 26.940 ;
        RECT 158.605 26.345 158.895 26.940 ;
        RECT 175.165 26.345 175.455 26.940 ;
        RECT 175.725 26.345 176.015 26.940 ;
        RECT 192.285 26.345 192.575 26.940 ;
        RECT 208.845 26.345 209.135 26.940 ;
        RECT 225.405 26.345 225.695 26.940 ;
        RECT 241.965 26.345 242.255 26.940 ;
        RECT 258.525 26.345 258.815 26.940 ;
        RECT 275.085 26.345 275.375 26.940 ;
        RECT 291.645 26.345 291.935 26.940 ;
        RECT 308.205 26.345 308.495 26.940 ;
        RECT 324.765 26.345 325.055 26.940 ;
        RECT 341.325 26.345 341.615 26.940 ;
        RECT 8.985 26.710 9.275 27.855 ;
        RECT 17.845 26.710 18.135 27.565 ;
        RECT 34.405 26.710 34.695 27.565 ;
        RECT 50.965 26.710 51.255 27.565 ;
        RECT 67.525 26.710 67.815 27.565 ;
        RECT 84.085 26.710 84.375 27.565 ;
        RECT 100.645 26.710 100.935 27.565 ;
        RECT 117.205 26.710 117.495 27.565 ;
        RECT 133.765 26.710 134.055 27.565 ;
        RECT 150.325 26.710 150.615 27.565 ;
        RECT 166.885 26.710 167.175 27.565 ;
        RECT 184.005 26.710 184.295 27.565 ;
        RECT 200.565 26.710 200.855 27.565 ;
        RECT 217.125 26.710 217.415 27.565 ;
        RECT 233.685 26.710 233.975 27.565 ;
        RECT 250.245 26.710 250.535 27.565 ;
        RECT 266.805 26.710 267.095 27.565 ;
        RECT 283.365 26.710 283.655 27.565 ;
        RECT 299.925 26.710 300.215 27.565 ;
        RECT 316.485 26.710 316.775 27.565 ;
        RECT 333.045 26.710 333.335 27.565 ;
        RECT 341.905 26.710 342.195 27.855 ;
        RECT 0.705 27.195 0.995 27.855 ;
        RECT 9.565 27.195 9.855 27.855 ;
        RECT 341.325 27.195 341.615 27.855 ;
        RECT 350.185 27.195 350.475 27.855 ;
        RECT 17.845 27.565 167.175 27.855 ;
        RECT 184.005 27.565 333.335 27.855 ;
        RECT 0.125 28.125 351.055 28.415 ;
      LAYER met2 ;
        RECT 0.720 0.110 0.980 0.685 ;
        RECT 9.580 0.110 9.840 0.685 ;
        RECT 341.340 0.110 341.600 0.685 ;
        RECT 350.200 0.110 350.460 0.685 ;
        RECT 0.720 0.685 9.260 1.005 ;
        RECT 9.580 0.685 18.120 1.005 ;
        RECT 333.060 0.685 341.600 1.005 ;
        RECT 341.920 0.685 350.460 1.005 ;
        RECT 0.720 1.005 0.980 2.485 ;
        RECT 9.580 1.005 9.840 2.485 ;
        RECT 341.340 1.005 341.600 2.485 ;
        RECT 350.200 1.005 350.460 2.485 ;
        RECT 0.140 2.755 9.260 3.075 ;
        RECT 9.580 2.755 10.750 3.075 ;
        RECT 17.405 2.755 18.120 3.075 ;
        RECT 333.060 2.755 333.775 3.075 ;
        RECT 340.430 2.755 341.600 3.075 ;
        RECT 341.920 2.755 351.040 3.075 ;
        RECT 0.720 3.075 0.980 14.135 ;
        RECT 10.490 3.075 10.750 13.455 ;
        RECT 17.405 3.075 17.665 12.825 ;
        RECT 333.515 3.075 333.775 15.345 ;
        RECT 340.430 3.075 340.690 14.715 ;
        RECT 350.200 3.075 350.460 14.135 ;
        RECT 17.350 12.825 17.720 13.195 ;
        RECT 333.005 12.825 333.375 13.195 ;
        RECT 333.060 13.195 333.320 25.785 ;
        RECT 10.435 13.455 10.805 13.825 ;
        RECT 340.830 13.455 341.200 13.825 ;
        RECT 9.580 13.815 9.840 14.085 ;
        RECT 341.340 13.815 341.600 14.085 ;
        RECT 340.885 13.825 341.145 25.465 ;
        RECT 9.525 14.085 9.895 14.455 ;
        RECT 341.285 14.085 341.655 14.455 ;
        RECT 0.720 14.405 0.980 25.465 ;
        RECT 350.200 14.405 350.460 25.465 ;
        RECT 9.580 14.455 9.840 14.725 ;
        RECT 341.340 14.455 341.600 14.725 ;
        RECT 9.980 14.715 10.350 15.085 ;
        RECT 340.375 14.715 340.745 15.085 ;
        RECT 10.035 15.085 10.295 25.465 ;
        RECT 17.805 15.345 18.175 15.715 ;
        RECT 333.460 15.345 333.830 15.715 ;
        RECT 17.860 15.715 18.120 25.785 ;
        RECT 0.140 25.465 9.260 25.785 ;
        RECT 9.580 25.465 10.295 25.785 ;
        RECT 340.885 25.465 341.600 25.785 ;
        RECT 341.920 25.465 351.040 25.785 ;
        RECT 0.720 26.055 0.980 27.535 ;
        RECT 9.580 26.055 9.840 27.535 ;
        RECT 341.340 26.055 341.600 27.535 ;
        RECT 350.200 26.055 350.460 27.535 ;
        RECT 0.720 27.535 9.260 27.855 ;
        RECT 9.580 27.535 18.120 27.855 ;
        RECT 333.060 27.535 341.600 27.855 ;
        RECT 341.920 27.535 350.460 27.855 ;
        RECT 0.720 27.855 0.980 28.430 ;
        RECT 9.580 27.855 9.840 28.430 ;
        RECT 341.340 27.855 341.600 28.430 ;
        RECT 350.200 27.855 350.460 28.430 ;
  END
END matched_pair_n

END LIBRARY
