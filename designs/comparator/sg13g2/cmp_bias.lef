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
      RECT 30.810 0.430 31.110 23.690 ;
      RECT 49.100 0.430 49.400 23.690 ;
      RECT 51.660 0.430 51.960 28.980 ;
      RECT 74.220 0.430 74.520 28.980 ;
      RECT 0.340 0.640 0.640 14.100 ;
      RECT 28.040 0.640 28.340 14.100 ;
      RECT 37.585 1.365 37.875 1.655 ;
      RECT 39.515 1.365 39.805 1.655 ;
      RECT 41.445 1.365 41.735 1.655 ;
      RECT 43.375 1.365 43.665 1.655 ;
      RECT 70.510 1.365 70.970 3.310 ;
      RECT 10.115 1.575 10.405 1.865 ;
      RECT 13.045 1.575 13.335 1.865 ;
      RECT 37.650 1.655 37.810 7.910 ;
      RECT 39.580 1.655 39.740 7.910 ;
      RECT 41.510 1.655 41.670 7.910 ;
      RECT 43.440 1.655 43.600 7.910 ;
      RECT 10.180 1.865 10.340 6.120 ;
      RECT 13.110 1.865 13.270 6.120 ;
      RECT 36.205 1.965 36.495 2.255 ;
      RECT 38.135 1.965 38.425 2.255 ;
      RECT 40.065 1.965 40.355 2.255 ;
      RECT 41.995 1.965 42.285 2.255 ;
      RECT 53.410 1.965 53.870 3.310 ;
      RECT 7.185 2.175 7.475 2.465 ;
      RECT 36.270 2.255 36.430 7.910 ;
      RECT 38.200 2.255 38.360 7.910 ;
      RECT 40.130 2.255 40.290 7.910 ;
      RECT 42.060 2.255 42.220 7.910 ;
      RECT 7.250 2.465 7.410 6.120 ;
      RECT 33.725 2.565 34.015 2.855 ;
      RECT 35.655 2.565 35.945 2.855 ;
      RECT 4.255 2.775 4.545 3.065 ;
      RECT 33.790 2.855 33.950 7.910 ;
      RECT 35.720 2.855 35.880 7.910 ;
      RECT 55.310 3.010 57.670 3.310 ;
      RECT 59.110 3.010 61.470 3.310 ;
      RECT 62.910 3.010 65.270 3.310 ;
      RECT 66.710 3.010 69.070 3.310 ;
      RECT 4.320 3.065 4.480 6.120 ;
      RECT 32.345 3.165 32.635 3.455 ;
      RECT 34.275 3.165 34.565 3.455 ;
      RECT 1.875 3.375 2.165 3.665 ;
      RECT 4.805 3.375 5.095 3.665 ;
      RECT 7.735 3.375 8.025 3.665 ;
      RECT 10.665 3.375 10.955 3.665 ;
      RECT 32.410 3.455 32.570 7.910 ;
      RECT 34.340 3.455 34.500 7.910 ;
      RECT 1.940 3.665 2.100 6.120 ;
      RECT 4.870 3.665 5.030 6.120 ;
      RECT 7.800 3.665 7.960 6.120 ;
      RECT 10.730 3.665 10.890 6.120 ;
      RECT 3.080 6.320 3.340 6.580 ;
      RECT 6.010 6.320 6.270 6.580 ;
      RECT 8.940 6.320 9.200 6.580 ;
      RECT 11.870 6.320 12.130 6.580 ;
      RECT 3.130 6.580 3.290 6.875 ;
      RECT 6.060 6.580 6.220 6.875 ;
      RECT 8.990 6.580 9.150 6.875 ;
      RECT 11.920 6.580 12.080 6.875 ;
      RECT 3.065 6.875 3.355 7.165 ;
      RECT 5.995 6.875 6.285 7.165 ;
      RECT 8.925 6.875 9.215 7.165 ;
      RECT 11.855 6.875 12.145 7.165 ;
      RECT 22.315 7.475 22.605 7.765 ;
      RECT 22.380 7.765 22.540 9.100 ;
      RECT 1.875 8.075 2.165 8.365 ;
      RECT 33.050 8.110 33.310 8.370 ;
      RECT 34.980 8.110 35.240 8.370 ;
      RECT 36.910 8.110 37.170 8.370 ;
      RECT 38.840 8.110 39.100 8.370 ;
      RECT 40.770 8.110 41.030 8.370 ;
      RECT 42.700 8.110 42.960 8.370 ;
      RECT 1.940 8.365 2.100 9.100 ;
      RECT 33.100 8.370 33.260 8.665 ;
      RECT 35.030 8.370 35.190 8.665 ;
      RECT 36.960 8.370 37.120 8.665 ;
      RECT 38.890 8.370 39.050 8.665 ;
      RECT 40.820 8.370 40.980 8.665 ;
      RECT 42.750 8.370 42.910 8.665 ;
      RECT 33.035 8.665 33.325 8.955 ;
      RECT 34.965 8.665 35.255 8.955 ;
      RECT 36.895 8.665 37.185 8.955 ;
      RECT 38.825 8.665 39.115 8.955 ;
      RECT 40.755 8.665 41.045 8.955 ;
      RECT 42.685 8.665 42.975 8.955 ;
      RECT 41.995 9.265 42.285 9.555 ;
      RECT 12.110 9.320 12.370 9.580 ;
      RECT 42.060 9.555 42.220 14.910 ;
      RECT 12.160 9.580 12.320 9.875 ;
      RECT 41.445 9.865 41.735 10.155 ;
      RECT 12.095 9.875 12.385 10.165 ;
      RECT 41.510 10.155 41.670 16.410 ;
      RECT 40.065 10.465 40.355 10.755 ;
      RECT 22.315 10.475 22.605 10.765 ;
      RECT 40.130 10.755 40.290 16.410 ;
      RECT 22.380 10.765 22.540 12.100 ;
      RECT 33.725 11.065 34.015 11.355 ;
      RECT 35.655 11.065 35.945 11.355 ;
      RECT 37.585 11.065 37.875 11.355 ;
      RECT 39.515 11.065 39.805 11.355 ;
      RECT 43.375 11.065 43.665 11.355 ;
      RECT 1.875 11.075 2.165 11.365 ;
      RECT 33.790 11.355 33.950 16.410 ;
      RECT 35.720 11.355 35.880 16.410 ;
      RECT 37.650 11.355 37.810 16.410 ;
      RECT 39.580 11.355 39.740 16.410 ;
      RECT 43.440 11.355 43.600 14.910 ;
      RECT 1.940 11.365 2.100 12.100 ;
      RECT 32.345 11.665 32.635 11.955 ;
      RECT 34.275 11.665 34.565 11.955 ;
      RECT 36.205 11.665 36.495 11.955 ;
      RECT 38.135 11.665 38.425 11.955 ;
      RECT 32.410 11.955 32.570 16.410 ;
      RECT 34.340 11.955 34.500 16.410 ;
      RECT 36.270 11.955 36.430 16.410 ;
      RECT 38.200 11.955 38.360 16.410 ;
      RECT 12.110 12.320 12.370 12.580 ;
      RECT 12.160 12.580 12.320 12.875 ;
      RECT 12.095 12.875 12.385 13.165 ;
      RECT 0.340 14.100 28.340 14.400 ;
      RECT 42.700 15.110 42.960 15.370 ;
      RECT 42.750 15.370 42.910 17.765 ;
      RECT 33.050 16.610 33.310 16.870 ;
      RECT 34.980 16.610 35.240 16.870 ;
      RECT 36.910 16.610 37.170 16.870 ;
      RECT 38.840 16.610 39.100 16.870 ;
      RECT 40.770 16.610 41.030 16.870 ;
      RECT 33.100 16.870 33.260 17.165 ;
      RECT 35.030 16.870 35.190 17.165 ;
      RECT 36.960 16.870 37.120 17.165 ;
      RECT 38.890 16.870 39.050 17.165 ;
      RECT 40.820 16.870 40.980 17.165 ;
      RECT 33.035 17.165 33.325 17.455 ;
      RECT 34.965 17.165 35.255 17.455 ;
      RECT 36.895 17.165 37.185 17.455 ;
      RECT 38.825 17.165 39.115 17.455 ;
      RECT 40.755 17.165 41.045 17.455 ;
      RECT 42.685 17.765 42.975 18.055 ;
      RECT 34.725 18.365 35.015 18.655 ;
      RECT 34.790 18.655 34.950 21.710 ;
      RECT 32.345 18.965 32.635 19.255 ;
      RECT 32.410 19.255 32.570 21.710 ;
      RECT 33.550 21.910 33.810 22.170 ;
      RECT 33.600 22.170 33.760 22.465 ;
      RECT 33.535 22.465 33.825 22.755 ;
      RECT 30.810 23.690 49.400 23.990 ;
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
      RECT 36.200 1.960 46.220 2.260 ;
      RECT 53.490 1.960 73.140 2.260 ;
      RECT 7.180 2.170 24.560 2.470 ;
      RECT 33.720 2.560 45.620 2.860 ;
      RECT 4.250 2.770 26.360 3.070 ;
      RECT 32.340 3.160 45.020 3.460 ;
      RECT 1.870 3.370 23.960 3.670 ;
      RECT 3.060 6.870 26.360 7.170 ;
      RECT 22.310 7.470 26.960 7.770 ;
      RECT 1.870 8.070 23.960 8.370 ;
      RECT 33.030 8.660 45.620 8.960 ;
      RECT 41.990 9.260 45.620 9.560 ;
      RECT 41.440 9.860 46.820 10.160 ;
      RECT 12.090 9.870 26.960 10.170 ;
      RECT 40.060 10.460 45.020 10.760 ;
      RECT 22.310 10.470 25.160 10.770 ;
      RECT 33.720 11.060 48.020 11.360 ;
      RECT 1.870 11.070 26.960 11.370 ;
      RECT 32.340 11.660 46.220 11.960 ;
      RECT 12.090 12.870 25.760 13.170 ;
      RECT 33.030 17.160 45.620 17.460 ;
      RECT 42.680 17.760 46.820 18.060 ;
      RECT 34.720 18.360 47.420 18.660 ;
      RECT 32.340 18.960 45.020 19.260 ;
      RECT 33.530 22.460 47.420 22.760 ;
    LAYER Metal3 ;
      RECT 44.720 0.130 45.020 32.510 ;
      RECT 72.240 0.130 72.540 35.910 ;
      RECT 23.660 0.340 23.960 35.910 ;
      RECT 47.720 1.360 48.020 35.910 ;
      RECT 25.460 1.570 25.760 30.710 ;
      RECT 45.920 1.960 46.220 35.510 ;
      RECT 72.840 1.960 73.140 35.510 ;
      RECT 24.260 2.170 24.560 33.110 ;
      RECT 45.320 2.560 45.620 33.110 ;
      RECT 26.060 2.770 26.360 31.910 ;
      RECT 26.660 7.470 26.960 13.470 ;
      RECT 46.520 9.860 46.820 34.310 ;
      RECT 24.860 10.470 25.160 34.310 ;
      RECT 47.120 18.360 47.420 35.910 ;
    LAYER Metal4 ;
      RECT 25.460 30.410 47.420 30.710 ;
      RECT 23.660 31.010 25.660 31.310 ;
      RECT 26.060 31.610 48.020 31.910 ;
      RECT 44.720 32.210 72.540 32.510 ;
      RECT 24.260 32.810 45.620 33.110 ;
      RECT 24.860 34.010 46.820 34.310 ;
      RECT 45.920 35.210 73.140 35.510 ;
  END
END cmp_bias

END LIBRARY
