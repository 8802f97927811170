VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO res_string_max
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 394.020 BY 1006.350 ;
  PIN a
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 9.770 1.975 10.030 2.295 ;
    END
  END a
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 383.990 1.975 384.250 2.295 ;
    END
  END b
  PIN t1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 12.740 1004.055 13.000 1004.375 ;
    END
  END t1
  PIN t2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 18.680 1.975 18.940 2.295 ;
    END
  END t2
  PIN t3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 24.620 1004.055 24.880 1004.375 ;
    END
  END t3
  PIN t4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 30.560 1.975 30.820 2.295 ;
    END
  END t4
  PIN t5
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 36.500 1004.055 36.760 1004.375 ;
    END
  END t5
  PIN t6
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 42.440 1.975 42.700 2.295 ;
    END
  END t6
  PIN t7
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 48.380 1004.055 48.640 1004.375 ;
    END
  END t7
  PIN t8
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 54.320 1.975 54.580 2.295 ;
    END
  END t8
  PIN t9
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 60.260 1004.055 60.520 1004.375 ;
    END
  END t9
  PIN t10
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 66.200 1.975 66.460 2.295 ;
    END
  END t10
  PIN t11
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 72.140 1004.055 72.400 1004.375 ;
    END
  END t11
  PIN t12
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 78.080 1.975 78.340 2.295 ;
    END
  END t12
  PIN t13
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 84.020 1004.055 84.280 1004.375 ;
    END
  END t13
  PIN t14
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 89.960 1.975 90.220 2.295 ;
    END
  END t14
  PIN t15
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 95.900 1004.055 96.160 1004.375 ;
    END
  END t15
  PIN t16
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 101.840 1.975 102.100 2.295 ;
    END
  END t16
  PIN t17
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 107.780 1004.055 108.040 1004.375 ;
    END
  END t17
  PIN t18
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 113.720 1.975 113.980 2.295 ;
    END
  END t18
  PIN t19
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 119.660 1004.055 119.920 1004.375 ;
    END
  END t19
  PIN t20
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 125.600 1.975 125.860 2.295 ;
    END
  END t20
  PIN t21
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 131.540 1004.055 131.800 1004.375 ;
    END
  END t21
  PIN t22
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 137.480 1.975 137.740 2.295 ;
    END
  END t22
  PIN t23
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 143.420 1004.055 143.680 1004.375 ;
    END
  END t23
  PIN t24
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 149.360 1.975 149.620 2.295 ;
    END
  END t24
  PIN t25
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 155.300 1004.055 155.560 1004.375 ;
    END
  END t25
  PIN t26
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 161.240 1.975 161.500 2.295 ;
    END
  END t26
  PIN t27
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 167.180 1004.055 167.440 1004.375 ;
    END
  END t27
  PIN t28
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 173.120 1.975 173.380 2.295 ;
    END
  END t28
  PIN t29
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 179.060 1004.055 179.320 1004.375 ;
    END
  END t29
  PIN t30
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 185.000 1.975 185.260 2.295 ;
    END
  END t30
  PIN t31
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 190.940 1004.055 191.200 1004.375 ;
    END
  END t31
  PIN t32
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 196.880 1.975 197.140 2.295 ;
    END
  END t32
  PIN t33
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 202.820 1004.055 203.080 1004.375 ;
    END
  END t33
  PIN t34
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 208.760 1.975 209.020 2.295 ;
    END
  END t34
  PIN t35
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 214.700 1004.055 214.960 1004.375 ;
    END
  END t35
  PIN t36
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 220.640 1.975 220.900 2.295 ;
    END
  END t36
  PIN t37
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 226.580 1004.055 226.840 1004.375 ;
    END
  END t37
  PIN t38
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 232.520 1.975 232.780 2.295 ;
    END
  END t38
  PIN t39
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 238.460 1004.055 238.720 1004.375 ;
    END
  END t39
  PIN t40
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 244.400 1.975 244.660 2.295 ;
    END
  END t40
  PIN t41
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 250.340 1004.055 250.600 1004.375 ;
    END
  END t41
  PIN t42
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 256.280 1.975 256.540 2.295 ;
    END
  END t42
  PIN t43
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 262.220 1004.055 262.480 1004.375 ;
    END
  END t43
  PIN t44
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 268.160 1.975 268.420 2.295 ;
    END
  END t44
  PIN t45
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 274.100 1004.055 274.360 1004.375 ;
    END
  END t45
  PIN t46
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 280.040 1.975 280.300 2.295 ;
    END
  END t46
  PIN t47
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 285.980 1004.055 286.240 1004.375 ;
    END
  END t47
  PIN t48
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 291.920 1.975 292.180 2.295 ;
    END
  END t48
  PIN t49
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 297.860 1004.055 298.120 1004.375 ;
    END
  END t49
  PIN t50
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 303.800 1.975 304.060 2.295 ;
    END
  END t50
  PIN t51
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 309.740 1004.055 310.000 1004.375 ;
    END
  END t51
  PIN t52
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 315.680 1.975 315.940 2.295 ;
    END
  END t52
  PIN t53
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 321.620 1004.055 321.880 1004.375 ;
    END
  END t53
  PIN t54
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 327.560 1.975 327.820 2.295 ;
    END
  END t54
  PIN t55
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 333.500 1004.055 333.760 1004.375 ;
    END
  END t55
  PIN t56
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 339.440 1.975 339.700 2.295 ;
    END
  END t56
  PIN t57
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 345.380 1004.055 345.640 1004.375 ;
    END
  END t57
  PIN t58
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 351.320 1.975 351.580 2.295 ;
    END
  END t58
  PIN t59
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 357.260 1004.055 357.520 1004.375 ;
    END
  END t59
  PIN t60
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 363.200 1.975 363.460 2.295 ;
    END
  END t60
  PIN t61
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 369.140 1004.055 369.400 1004.375 ;
    END
  END t61
  PIN t62
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 375.080 1.975 375.340 2.295 ;
    END
  END t62
  PIN t63
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 381.020 1004.055 381.280 1004.375 ;
    END
  END t63
  PIN sub
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 393.895 0.415 ;
    END
  END sub
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 394.020 1006.350 ;
      LAYER met1 ;
        RECT 0.125 0.415 0.415 0.835 ;
        RECT 393.605 0.415 393.895 0.835 ;
        RECT 0.000 0.835 394.020 1006.350 ;
      LAYER met2 ;
        RECT 0.000 0.835 394.020 1.555 ;
        RECT 0.000 1.555 9.350 2.715 ;
        RECT 10.450 1.555 18.260 2.715 ;
        RECT 19.360 1.555 30.140 2.715 ;
        RECT 31.240 1.555 42.020 2.715 ;
        RECT 43.120 1.555 53.900 2.715 ;
        RECT 55.000 1.555 65.780 2.715 ;
        RECT 66.880 1.555 77.660 2.715 ;
        RECT 78.760 1.555 89.540 2.715 ;
        RECT 90.640 1.555 101.420 2.715 ;
        RECT 102.520 1.555 113.300 2.715 ;
        RECT 114.400 1.555 125.180 2.715 ;
        RECT 126.280 1.555 137.060 2.715 ;
        RECT 138.160 1.555 148.940 2.715 ;
        RECT 150.040 1.555 160.820 2.715 ;
        RECT 161.920 1.555 172.700 2.715 ;
        RECT 173.800 1.555 184.580 2.715 ;
        RECT 185.680 1.555 196.460 2.715 ;
        RECT 197.560 1.555 208.340 2.715 ;
        RECT 209.440 1.555 220.220 2.715 ;
        RECT 221.320 1.555 232.100 2.715 ;
        RECT 233.200 1.555 243.980 2.715 ;
        RECT 245.080 1.555 255.860 2.715 ;
        RECT 256.960 1.555 267.740 2.715 ;
        RECT 268.840 1.555 279.620 2.715 ;
        RECT 280.720 1.555 291.500 2.715 ;
        RECT 292.600 1.555 303.380 2.715 ;
        RECT 304.480 1.555 315.260 2.715 ;
        RECT 316.360 1.555 327.140 2.715 ;
        RECT 328.240 1.555 339.020 2.715 ;
        RECT 340.120 1.555 350.900 2.715 ;
        RECT 352.000 1.555 362.780 2.715 ;
        RECT 363.880 1.555 374.660 2.715 ;
        RECT 375.760 1.555 383.570 2.715 ;
        RECT 384.670 1.555 394.020 1004.795 ;
        RECT 0.000 2.715 381.700 1003.635 ;
        RECT 381.700 2.715 384.670 1004.795 ;
        RECT 0.000 1003.635 12.320 1004.795 ;
        RECT 13.420 1003.635 24.200 1004.795 ;
        RECT 25.300 1003.635 36.080 1004.795 ;
        RECT 37.180 1003.635 47.960 1004.795 ;
        RECT 49.060 1003.635 59.840 1004.795 ;
        RECT 60.940 1003.635 71.720 1004.795 ;
        RECT 72.820 1003.635 83.600 1004.795 ;
        RECT 84.700 1003.635 95.480 1004.795 ;
        RECT 96.580 1003.635 107.360 1004.795 ;
        RECT 108.460 1003.635 119.240 1004.795 ;
        RECT 120.340 1003.635 131.120 1004.795 ;
        RECT 132.220 1003.635 143.000 1004.795 ;
        RECT 144.100 1003.635 154.880 1004.795 ;
        RECT 155.980 1003.635 166.760 1004.795 ;
        RECT 167.860 1003.635 178.640 1004.795 ;
        RECT 179.740 1003.635 190.520 1004.795 ;
        RECT 191.620 1003.635 202.400 1004.795 ;
        RECT 203.500 1003.635 214.280 1004.795 ;
        RECT 215.380 1003.635 226.160 1004.795 ;
        RECT 227.260 1003.635 238.040 1004.795 ;
        RECT 239.140 1003.635 249.920 1004.795 ;
        RECT 251.020 1003.635 261.800 1004.795 ;
        RECT 262.900 1003.635 273.680 1004.795 ;
        RECT 274.780 1003.635 285.560 1004.795 ;
        RECT 286.660 1003.635 297.440 1004.795 ;
        RECT 298.540 1003.635 309.320 1004.795 ;
        RECT 310.420 1003.635 321.200 1004.795 ;
        RECT 322.300 1003.635 333.080 1004.795 ;
        RECT 334.180 1003.635 344.960 1004.795 ;
        RECT 346.060 1003.635 356.840 1004.795 ;
        RECT 357.940 1003.635 368.720 1004.795 ;
        RECT 369.820 1003.635 380.600 1004.795 ;
        RECT 0.000 1004.795 394.020 1006.350 ;
  END
END res_string_max

END LIBRARY
