# written by dibso build from cmp_bias.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO cmp_bias
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN cmp_bias ;
  SIZE 74.650 BY 36.510 ;
  SYMMETRY X Y ;
  PIN VBN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 47.120 35.910 47.420 36.510 ;
    END
  END VBN
  PIN VBP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 47.720 35.910 48.020 36.510 ;
    END
  END VBP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 23.660 35.910 23.960 36.510 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 72.240 35.910 72.540 36.510 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 30.810 0.130 49.400 0.430 ;
      RECT 51.660 0.130 74.520 0.430 ;
      RECT 0.340 0.340 28.340 0.640 ;
      RECT 30.810 0.430 31.110 26.090 ;
      RECT 49.100 0.430 49.400 26.090 ;
      RECT 51.660 0.430 51.960 28.980 ;
      RECT 74.220 0.430 74.520 28.980 ;
      RECT 0.340 0.640 0.640 15.300 ;
      RECT 28.040 0.640 28.340 15.300 ;
      RECT 37.585 1.365 37.875 1.655 ;
      RECT 39.515 1.365 39.805 1.655 ;
      RECT 41.445 1.365 41.735 1.655 ;
      RECT 43.375 1.365 43.665 1.655 ;
      RECT 70.510 1.365 70.970 3.310 ;
      RECT 10.115 1.575 10.405 1.865 ;
      RECT 13.045 1.575 13.335 1.865 ;
      RECT 37.650 1.655 37.810 8.510 ;
      RECT 39.580 1.655 39.740 8.510 ;
      RECT 41.510 1.655 41.670 8.510 ;
      RECT 43.440 1.655 43.600 8.510 ;
      RECT 10.180 1.865 10.340 6.720 ;
      RECT 13.110 1.865 13.270 6.720 ;
      RECT 53.410 1.965 53.870 3.310 ;
      RECT 36.205 2.565 36.495 2.855 ;
      RECT 38.135 2.565 38.425 2.855 ;
      RECT 40.065 2.565 40.355 2.855 ;
      RECT 41.995 2.565 42.285 2.855 ;
      RECT 7.185 2.775 7.475 3.065 ;
      RECT 36.270 2.855 36.430 8.510 ;
      RECT 38.200 2.855 38.360 8.510 ;
      RECT 40.130 2.855 40.290 8.510 ;
      RECT 42.060 2.855 42.220 8.510 ;
      RECT 55.310 3.010 57.670 3.310 ;
      RECT 59.110 3.010 61.470 3.310 ;
      RECT 62.910 3.010 65.270 3.310 ;
      RECT 66.710 3.010 69.070 3.310 ;
      RECT 7.250 3.065 7.410 6.720 ;
      RECT 32.345 3.165 32.635 3.455 ;
      RECT 34.275 3.165 34.565 3.455 ;
      RECT 1.875 3.375 2.165 3.665 ;
      RECT 4.805 3.375 5.095 3.665 ;
      RECT 7.735 3.375 8.025 3.665 ;
      RECT 10.665 3.375 10.955 3.665 ;
      RECT 32.410 3.455 32.570 8.510 ;
      RECT 34.340 3.455 34.500 8.510 ;
      RECT 1.940 3.665 2.100 6.720 ;
      RECT 4.870 3.665 5.030 6.720 ;
      RECT 7.800 3.665 7.960 6.720 ;
      RECT 10.730 3.665 10.890 6.720 ;
      RECT 33.725 3.765 34.015 4.055 ;
      RECT 35.655 3.765 35.945 4.055 ;
      RECT 4.255 3.975 4.545 4.265 ;
      RECT 33.790 4.055 33.950 8.510 ;
      RECT 35.720 4.055 35.880 8.510 ;
      RECT 4.320 4.265 4.480 6.720 ;
      RECT 3.080 6.920 3.340 7.180 ;
      RECT 6.010 6.920 6.270 7.180 ;
      RECT 8.940 6.920 9.200 7.180 ;
      RECT 11.870 6.920 12.130 7.180 ;
      RECT 3.130 7.180 3.290 7.475 ;
      RECT 6.060 7.180 6.220 7.475 ;
      RECT 8.990 7.180 9.150 7.475 ;
      RECT 11.920 7.180 12.080 7.475 ;
      RECT 3.065 7.475 3.355 7.765 ;
      RECT 5.995 7.475 6.285 7.765 ;
      RECT 8.925 7.475 9.215 7.765 ;
      RECT 11.855 7.475 12.145 7.765 ;
      RECT 1.875 8.075 2.165 8.365 ;
      RECT 1.940 8.365 2.100 9.700 ;
      RECT 22.315 8.675 22.605 8.965 ;
      RECT 33.050 8.710 33.310 8.970 ;
      RECT 34.980 8.710 35.240 8.970 ;
      RECT 36.910 8.710 37.170 8.970 ;
      RECT 38.840 8.710 39.100 8.970 ;
      RECT 40.770 8.710 41.030 8.970 ;
      RECT 42.700 8.710 42.960 8.970 ;
      RECT 22.380 8.965 22.540 9.700 ;
      RECT 33.100 8.970 33.260 9.265 ;
      RECT 35.030 8.970 35.190 9.265 ;
      RECT 36.960 8.970 37.120 9.265 ;
      RECT 38.890 8.970 39.050 9.265 ;
      RECT 40.820 8.970 40.980 9.265 ;
      RECT 42.750 8.970 42.910 9.265 ;
      RECT 33.035 9.265 33.325 9.555 ;
      RECT 34.965 9.265 35.255 9.555 ;
      RECT 36.895 9.265 37.185 9.555 ;
      RECT 38.825 9.265 39.115 9.555 ;
      RECT 40.755 9.265 41.045 9.555 ;
      RECT 42.685 9.265 42.975 9.555 ;
      RECT 41.995 9.865 42.285 10.155 ;
      RECT 12.110 9.920 12.370 10.180 ;
      RECT 42.060 10.155 42.220 16.710 ;
      RECT 12.160 10.180 12.320 10.475 ;
      RECT 12.095 10.475 12.385 10.765 ;
      RECT 41.445 11.065 41.735 11.355 ;
      RECT 22.315 11.075 22.605 11.365 ;
      RECT 41.510 11.355 41.670 18.210 ;
      RECT 22.380 11.365 22.540 13.300 ;
      RECT 33.725 12.265 34.015 12.555 ;
      RECT 35.655 12.265 35.945 12.555 ;
      RECT 37.585 12.265 37.875 12.555 ;
      RECT 39.515 12.265 39.805 12.555 ;
      RECT 43.375 12.265 43.665 12.555 ;
      RECT 1.875 12.275 2.165 12.565 ;
      RECT 33.790 12.555 33.950 18.210 ;
      RECT 35.720 12.555 35.880 18.210 ;
      RECT 37.650 12.555 37.810 18.210 ;
      RECT 39.580 12.555 39.740 18.210 ;
      RECT 43.440 12.555 43.600 16.710 ;
      RECT 1.940 12.565 2.100 13.300 ;
      RECT 40.065 12.865 40.355 13.155 ;
      RECT 40.130 13.155 40.290 18.210 ;
      RECT 32.345 13.465 32.635 13.755 ;
      RECT 34.275 13.465 34.565 13.755 ;
      RECT 36.205 13.465 36.495 13.755 ;
      RECT 38.135 13.465 38.425 13.755 ;
      RECT 12.110 13.520 12.370 13.780 ;
      RECT 32.410 13.755 32.570 18.210 ;
      RECT 34.340 13.755 34.500 18.210 ;
      RECT 36.270 13.755 36.430 18.210 ;
      RECT 38.200 13.755 38.360 18.210 ;
      RECT 12.160 13.780 12.320 14.075 ;
      RECT 12.095 14.075 12.385 14.365 ;
      RECT 0.340 15.300 28.340 15.600 ;
      RECT 42.700 16.910 42.960 17.170 ;
      RECT 42.750 17.170 42.910 20.165 ;
      RECT 33.050 18.410 33.310 18.670 ;
      RECT 34.980 18.410 35.240 18.670 ;
      RECT 36.910 18.410 37.170 18.670 ;
      RECT 38.840 18.410 39.100 18.670 ;
      RECT 40.770 18.410 41.030 18.670 ;
      RECT 33.100 18.670 33.260 18.965 ;
      RECT 35.030 18.670 35.190 18.965 ;
      RECT 36.960 18.670 37.120 18.965 ;
      RECT 38.890 18.670 39.050 18.965 ;
      RECT 40.820 18.670 40.980 18.965 ;
      RECT 33.035 18.965 33.325 19.255 ;
      RECT 34.965 18.965 35.255 19.255 ;
      RECT 36.895 18.965 37.185 19.255 ;
      RECT 38.825 18.965 39.115 19.255 ;
      RECT 40.755 18.965 41.045 19.255 ;
      RECT 42.685 20.165 42.975 20.455 ;
      RECT 32.345 20.765 32.635 21.055 ;
      RECT 32.410 21.055 32.570 24.110 ;
      RECT 34.725 21.365 35.015 21.655 ;
      RECT 34.790 21.655 34.950 24.110 ;
      RECT 33.550 24.310 33.810 24.570 ;
      RECT 33.600 24.570 33.760 24.865 ;
      RECT 33.535 24.865 33.825 25.155 ;
      RECT 30.810 26.090 49.400 26.390 ;
      RECT 53.410 27.570 55.770 27.870 ;
      RECT 57.210 27.570 59.570 27.870 ;
      RECT 61.010 27.570 63.370 27.870 ;
      RECT 64.810 27.570 67.170 27.870 ;
      RECT 68.610 27.570 70.970 27.870 ;
      RECT 51.660 28.980 74.520 29.280 ;
    LAYER Metal2 ;
      RECT 44.670 0.080 45.070 0.480 ;
      RECT 72.190 0.080 72.590 0.480 ;
      RECT 23.610 0.290 24.010 0.690 ;
      RECT 37.580 1.360 48.020 1.660 ;
      RECT 70.590 1.360 72.540 1.660 ;
      RECT 10.110 1.570 25.760 1.870 ;
      RECT 53.490 1.960 73.140 2.260 ;
      RECT 36.200 2.560 46.220 2.860 ;
      RECT 7.180 2.770 24.560 3.070 ;
      RECT 32.340 3.160 45.020 3.460 ;
      RECT 1.870 3.370 23.960 3.670 ;
      RECT 33.720 3.760 45.620 4.060 ;
      RECT 4.250 3.970 26.360 4.270 ;
      RECT 3.060 7.470 26.360 7.770 ;
      RECT 1.870 8.070 23.960 8.370 ;
      RECT 22.310 8.670 26.960 8.970 ;
      RECT 33.030 9.260 45.620 9.560 ;
      RECT 41.990 9.860 45.620 10.160 ;
      RECT 12.090 10.470 26.960 10.770 ;
      RECT 41.440 11.060 46.820 11.360 ;
      RECT 22.310 11.070 25.160 11.370 ;
      RECT 33.720 12.260 48.020 12.560 ;
      RECT 1.870 12.270 26.960 12.570 ;
      RECT 40.060 12.860 45.020 13.160 ;
      RECT 32.340 13.460 46.220 13.760 ;
      RECT 12.090 14.070 25.760 14.370 ;
      RECT 33.030 18.960 45.620 19.260 ;
      RECT 42.680 20.160 46.820 20.460 ;
      RECT 32.340 20.760 45.020 21.060 ;
      RECT 34.720 21.360 47.420 21.660 ;
      RECT 33.530 24.860 47.420 25.160 ;
    LAYER Metal3 ;
      RECT 44.720 0.130 45.020 32.510 ;
      RECT 72.240 0.130 72.540 35.910 ;
      RECT 23.660 0.340 23.960 35.910 ;
      RECT 47.720 1.360 48.020 35.910 ;
      RECT 25.460 1.570 25.760 30.710 ;
      RECT 72.840 1.960 73.140 34.310 ;
      RECT 45.920 2.560 46.220 34.310 ;
      RECT 24.260 2.770 24.560 33.110 ;
      RECT 45.320 3.760 45.620 33.110 ;
      RECT 26.060 3.970 26.360 31.910 ;
      RECT 26.660 8.670 26.960 14.670 ;
      RECT 46.520 11.060 46.820 35.510 ;
      RECT 24.860 11.070 25.160 35.510 ;
      RECT 47.120 21.360 47.420 35.910 ;
    LAYER Metal4 ;
      RECT 25.460 30.410 47.420 30.710 ;
      RECT 23.660 31.010 25.660 31.310 ;
      RECT 26.060 31.610 48.020 31.910 ;
      RECT 44.720 32.210 72.540 32.510 ;
      RECT 24.260 32.810 45.620 33.110 ;
      RECT 45.920 34.010 73.140 34.310 ;
      RECT 24.860 35.210 46.820 35.510 ;
  END
END cmp_bias

END LIBRARY
