# written by dibso build from cmp_pair_p.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO cmp_pair_p
  CLASS BLOCK ;
  ORIGIN 1.650 1.420 ;
  FOREIGN cmp_pair_p ;
  SIZE 40.790 BY 31.490 ;
  SYMMETRY X Y ;
  PIN INP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 34.570 28.420 34.890 28.880 ;
    END
  END INP
  PIN INN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 35.030 28.420 35.350 28.880 ;
    END
  END INN
  PIN DP1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 35.490 28.420 35.810 28.880 ;
    END
  END DP1
  PIN DP2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 35.950 28.420 36.270 28.880 ;
    END
  END DP2
  PIN VBP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 36.410 28.420 36.730 28.880 ;
    END
  END VBP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 36.870 28.420 37.190 28.880 ;
    END
  END VDD
  OBS
    LAYER li1 ;
      RECT -1.430 -1.200 38.920 -0.870 ;
      RECT -1.430 -0.870 -1.100 2.690 ;
      RECT 38.590 -0.870 38.920 2.690 ;
      RECT 2.900 0.075 3.070 2.455 ;
      RECT 5.740 0.075 5.910 2.455 ;
      RECT 8.580 0.075 8.750 2.455 ;
      RECT 11.420 0.075 11.590 2.455 ;
      RECT 14.260 0.075 14.430 2.455 ;
      RECT 17.100 0.075 17.270 2.455 ;
      RECT 19.940 0.075 20.110 2.455 ;
      RECT 22.780 0.075 22.950 2.455 ;
      RECT 25.620 0.075 25.790 2.455 ;
      RECT 28.460 0.075 28.630 2.455 ;
      RECT 5.180 0.535 5.350 2.455 ;
      RECT 8.020 0.535 8.190 2.455 ;
      RECT 10.860 0.535 11.030 2.455 ;
      RECT 13.700 0.535 13.870 2.455 ;
      RECT 16.540 0.535 16.710 2.455 ;
      RECT 19.380 0.535 19.550 2.455 ;
      RECT 22.220 0.535 22.390 2.455 ;
      RECT 25.060 0.535 25.230 2.455 ;
      RECT 27.900 0.535 28.070 2.455 ;
      RECT 30.740 0.535 30.910 2.455 ;
      RECT 0.060 1.105 0.230 2.690 ;
      RECT 2.340 1.105 2.510 2.690 ;
      RECT 31.300 1.105 31.470 2.690 ;
      RECT 33.580 1.105 33.750 2.690 ;
      RECT -1.430 2.690 2.510 3.020 ;
      RECT 4.040 2.690 4.210 3.465 ;
      RECT 6.880 2.690 7.050 3.465 ;
      RECT 9.720 2.690 9.890 3.465 ;
      RECT 12.560 2.690 12.730 3.465 ;
      RECT 15.400 2.690 15.570 3.465 ;
      RECT 18.240 2.690 18.410 3.465 ;
      RECT 21.080 2.690 21.250 3.465 ;
      RECT 23.920 2.690 24.090 3.465 ;
      RECT 26.760 2.690 26.930 3.465 ;
      RECT 29.600 2.690 29.770 3.465 ;
      RECT 31.300 2.690 38.920 3.020 ;
      RECT -1.430 3.020 -1.100 6.460 ;
      RECT 38.590 3.020 38.920 6.460 ;
      RECT 2.900 3.845 3.070 6.225 ;
      RECT 5.740 3.845 5.910 6.225 ;
      RECT 8.580 3.845 8.750 6.225 ;
      RECT 11.420 3.845 11.590 6.225 ;
      RECT 14.260 3.845 14.430 6.225 ;
      RECT 17.100 3.845 17.270 6.225 ;
      RECT 19.940 3.845 20.110 6.225 ;
      RECT 22.780 3.845 22.950 6.225 ;
      RECT 25.620 3.845 25.790 6.225 ;
      RECT 28.460 3.845 28.630 6.225 ;
      RECT 5.180 4.305 5.350 6.225 ;
      RECT 8.020 4.305 8.190 6.225 ;
      RECT 10.860 4.305 11.030 6.225 ;
      RECT 13.700 4.305 13.870 6.225 ;
      RECT 16.540 4.305 16.710 6.225 ;
      RECT 19.380 4.305 19.550 6.225 ;
      RECT 22.220 4.305 22.390 6.225 ;
      RECT 25.060 4.305 25.230 6.225 ;
      RECT 27.900 4.305 28.070 6.225 ;
      RECT 30.740 4.305 30.910 6.225 ;
      RECT 0.060 4.875 0.230 6.460 ;
      RECT 2.340 4.875 2.510 6.460 ;
      RECT 31.300 4.875 31.470 6.460 ;
      RECT 33.580 4.875 33.750 6.460 ;
      RECT -1.430 6.460 2.510 6.790 ;
      RECT 4.040 6.460 4.210 7.235 ;
      RECT 6.880 6.460 7.050 7.235 ;
      RECT 9.720 6.460 9.890 7.235 ;
      RECT 12.560 6.460 12.730 7.235 ;
      RECT 15.400 6.460 15.570 7.235 ;
      RECT 18.240 6.460 18.410 7.235 ;
      RECT 21.080 6.460 21.250 7.235 ;
      RECT 23.920 6.460 24.090 7.235 ;
      RECT 26.760 6.460 26.930 7.235 ;
      RECT 29.600 6.460 29.770 7.235 ;
      RECT 31.300 6.460 38.920 6.790 ;
      RECT -1.430 6.790 -1.100 16.210 ;
      RECT 38.590 6.790 38.920 16.210 ;
      RECT 3.070 7.615 3.240 15.885 ;
      RECT 5.450 7.615 5.620 15.885 ;
      RECT 6.640 7.615 6.810 15.885 ;
      RECT 9.020 7.615 9.190 15.885 ;
      RECT 1.880 8.535 2.050 15.885 ;
      RECT 4.260 8.535 4.430 15.885 ;
      RECT 7.830 8.535 8.000 15.885 ;
      RECT 10.210 8.535 10.380 15.885 ;
      RECT 1.250 9.455 1.420 15.885 ;
      RECT 2.440 9.455 2.610 15.885 ;
      RECT 3.630 9.455 3.800 15.885 ;
      RECT 4.820 9.455 4.990 15.885 ;
      RECT 6.010 9.455 6.180 15.885 ;
      RECT 7.200 9.455 7.370 15.885 ;
      RECT 8.390 9.455 8.560 15.885 ;
      RECT 9.580 9.455 9.750 15.885 ;
      RECT 0.060 10.115 0.230 16.210 ;
      RECT 0.690 10.115 0.860 16.210 ;
      RECT 10.770 10.115 10.940 16.210 ;
      RECT 11.400 10.115 11.570 16.210 ;
      RECT -1.430 16.210 0.860 16.540 ;
      RECT 1.565 16.210 1.735 16.985 ;
      RECT 2.755 16.210 2.925 17.905 ;
      RECT 3.945 16.210 4.115 16.985 ;
      RECT 5.135 16.210 5.305 17.905 ;
      RECT 6.325 16.210 6.495 17.905 ;
      RECT 7.515 16.210 7.685 16.985 ;
      RECT 8.705 16.210 8.875 17.905 ;
      RECT 9.895 16.210 10.065 16.985 ;
      RECT 10.770 16.210 38.920 16.540 ;
      RECT -1.430 16.540 -1.100 26.880 ;
      RECT 38.590 16.540 38.920 26.880 ;
      RECT 3.070 18.285 3.240 26.555 ;
      RECT 5.450 18.285 5.620 26.555 ;
      RECT 6.640 18.285 6.810 26.555 ;
      RECT 9.020 18.285 9.190 26.555 ;
      RECT 1.880 19.205 2.050 26.555 ;
      RECT 4.260 19.205 4.430 26.555 ;
      RECT 7.830 19.205 8.000 26.555 ;
      RECT 10.210 19.205 10.380 26.555 ;
      RECT 1.250 20.125 1.420 26.555 ;
      RECT 2.440 20.125 2.610 26.555 ;
      RECT 3.630 20.125 3.800 26.555 ;
      RECT 4.820 20.125 4.990 26.555 ;
      RECT 6.010 20.125 6.180 26.555 ;
      RECT 7.200 20.125 7.370 26.555 ;
      RECT 8.390 20.125 8.560 26.555 ;
      RECT 9.580 20.125 9.750 26.555 ;
      RECT 0.060 20.785 0.230 26.880 ;
      RECT 0.690 20.785 0.860 26.880 ;
      RECT 10.770 20.785 10.940 26.880 ;
      RECT 11.400 20.785 11.570 26.880 ;
      RECT -1.430 26.880 0.860 27.210 ;
      RECT 1.565 26.880 1.735 27.655 ;
      RECT 2.755 26.880 2.925 28.575 ;
      RECT 3.945 26.880 4.115 27.655 ;
      RECT 5.135 26.880 5.305 28.575 ;
      RECT 6.325 26.880 6.495 28.575 ;
      RECT 7.515 26.880 7.685 27.655 ;
      RECT 8.705 26.880 8.875 28.575 ;
      RECT 9.895 26.880 10.065 27.655 ;
      RECT 10.770 26.880 38.920 27.210 ;
      RECT -1.430 27.210 -1.100 29.520 ;
      RECT 38.590 27.210 38.920 29.520 ;
      RECT -1.430 29.520 38.920 29.850 ;
    LAYER met1 ;
      RECT -1.430 -1.200 38.920 -0.870 ;
      RECT -1.430 -0.870 -1.100 29.520 ;
      RECT 38.590 -0.870 38.920 29.520 ;
      RECT 2.825 0.000 37.190 0.320 ;
      RECT 5.105 0.460 37.650 0.780 ;
      RECT 3.965 3.220 36.730 3.540 ;
      RECT 2.825 3.770 37.190 4.090 ;
      RECT 5.105 4.230 37.650 4.550 ;
      RECT 3.965 6.990 36.730 7.310 ;
      RECT 2.995 7.540 36.270 7.860 ;
      RECT 1.805 8.460 35.810 8.780 ;
      RECT 1.175 9.380 37.650 9.700 ;
      RECT 1.490 16.740 34.890 17.060 ;
      RECT 2.680 17.660 35.350 17.980 ;
      RECT 2.995 18.210 35.810 18.530 ;
      RECT 1.805 19.130 36.270 19.450 ;
      RECT 1.175 20.050 37.650 20.370 ;
      RECT 1.490 27.410 35.350 27.730 ;
      RECT 2.680 28.330 34.890 28.650 ;
      RECT -1.430 29.520 38.920 29.850 ;
    LAYER met2 ;
      RECT 36.870 -1.195 37.190 28.420 ;
      RECT 37.330 0.460 37.650 28.880 ;
      RECT 36.410 3.220 36.730 28.420 ;
      RECT 35.950 7.540 36.270 28.420 ;
      RECT 35.490 8.460 35.810 28.420 ;
      RECT 34.570 16.740 34.890 28.420 ;
      RECT 35.030 17.660 35.350 28.420 ;
  END
END cmp_pair_p

END LIBRARY
