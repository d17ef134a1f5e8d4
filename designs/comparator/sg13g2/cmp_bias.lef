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
  SIZE 52.670 BY 75.020 ;
  SYMMETRY X Y ;
  PIN VBN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 47.860 74.420 48.160 75.020 ;
    END
  END VBN
  PIN VBP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 48.460 74.420 48.760 75.020 ;
    END
  END VBP
  PIN VCN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 49.060 74.420 49.360 75.020 ;
    END
  END VCN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 23.660 74.420 23.960 75.020 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 45.460 74.420 45.760 75.020 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 31.410 0.130 52.540 0.430 ;
      RECT 0.340 0.340 28.940 0.640 ;
      RECT 31.410 0.430 31.710 66.290 ;
      RECT 52.240 0.430 52.540 66.290 ;
      RECT 0.340 0.640 0.640 14.100 ;
      RECT 28.640 0.640 28.940 14.100 ;
      RECT 38.255 1.365 38.545 1.655 ;
      RECT 41.185 1.365 41.475 1.655 ;
      RECT 44.115 1.365 44.405 1.655 ;
      RECT 21.835 1.575 22.125 1.865 ;
      RECT 38.320 1.655 38.480 6.510 ;
      RECT 41.250 1.655 41.410 6.510 ;
      RECT 44.180 1.655 44.340 6.510 ;
      RECT 21.900 1.865 22.060 9.120 ;
      RECT 35.875 2.565 36.165 2.855 ;
      RECT 38.805 2.565 39.095 2.855 ;
      RECT 41.735 2.565 42.025 2.855 ;
      RECT 18.905 2.775 19.195 3.065 ;
      RECT 35.940 2.855 36.100 6.510 ;
      RECT 38.870 2.855 39.030 6.510 ;
      RECT 41.800 2.855 41.960 6.510 ;
      RECT 18.970 3.065 19.130 9.120 ;
      RECT 32.945 3.165 33.235 3.455 ;
      RECT 33.010 3.455 33.170 6.510 ;
      RECT 35.325 3.765 35.615 4.055 ;
      RECT 10.115 3.975 10.405 4.265 ;
      RECT 13.045 3.975 13.335 4.265 ;
      RECT 15.975 3.975 16.265 4.265 ;
      RECT 35.390 4.055 35.550 6.510 ;
      RECT 10.180 4.265 10.340 9.120 ;
      RECT 13.110 4.265 13.270 9.120 ;
      RECT 16.040 4.265 16.200 9.120 ;
      RECT 7.185 5.175 7.475 5.465 ;
      RECT 7.250 5.465 7.410 9.120 ;
      RECT 1.875 5.775 2.165 6.065 ;
      RECT 4.805 5.775 5.095 6.065 ;
      RECT 7.735 5.775 8.025 6.065 ;
      RECT 10.665 5.775 10.955 6.065 ;
      RECT 13.595 5.775 13.885 6.065 ;
      RECT 16.525 5.775 16.815 6.065 ;
      RECT 19.455 5.775 19.745 6.065 ;
      RECT 1.940 6.065 2.100 9.120 ;
      RECT 4.870 6.065 5.030 9.120 ;
      RECT 7.800 6.065 7.960 9.120 ;
      RECT 10.730 6.065 10.890 9.120 ;
      RECT 13.660 6.065 13.820 9.120 ;
      RECT 16.590 6.065 16.750 9.120 ;
      RECT 19.520 6.065 19.680 9.120 ;
      RECT 4.255 6.375 4.545 6.665 ;
      RECT 4.320 6.665 4.480 9.120 ;
      RECT 34.150 6.710 34.410 6.970 ;
      RECT 37.080 6.710 37.340 6.970 ;
      RECT 40.010 6.710 40.270 6.970 ;
      RECT 42.940 6.710 43.200 6.970 ;
      RECT 34.200 6.970 34.360 7.265 ;
      RECT 37.130 6.970 37.290 7.265 ;
      RECT 40.060 6.970 40.220 7.265 ;
      RECT 42.990 6.970 43.150 7.265 ;
      RECT 34.135 7.265 34.425 7.555 ;
      RECT 37.065 7.265 37.355 7.555 ;
      RECT 39.995 7.265 40.285 7.555 ;
      RECT 42.925 7.265 43.215 7.555 ;
      RECT 35.325 7.865 35.615 8.155 ;
      RECT 38.255 7.865 38.545 8.155 ;
      RECT 41.185 7.865 41.475 8.155 ;
      RECT 44.115 7.865 44.405 8.155 ;
      RECT 35.390 8.155 35.550 11.810 ;
      RECT 38.320 8.155 38.480 11.810 ;
      RECT 41.250 8.155 41.410 11.810 ;
      RECT 44.180 8.155 44.340 11.810 ;
      RECT 32.945 9.065 33.235 9.355 ;
      RECT 35.875 9.065 36.165 9.355 ;
      RECT 38.805 9.065 39.095 9.355 ;
      RECT 41.735 9.065 42.025 9.355 ;
      RECT 3.080 9.320 3.340 9.580 ;
      RECT 6.010 9.320 6.270 9.580 ;
      RECT 8.940 9.320 9.200 9.580 ;
      RECT 11.870 9.320 12.130 9.580 ;
      RECT 14.800 9.320 15.060 9.580 ;
      RECT 17.730 9.320 17.990 9.580 ;
      RECT 20.660 9.320 20.920 9.580 ;
      RECT 33.010 9.355 33.170 11.810 ;
      RECT 35.940 9.355 36.100 11.810 ;
      RECT 38.870 9.355 39.030 11.810 ;
      RECT 41.800 9.355 41.960 11.810 ;
      RECT 3.130 9.580 3.290 9.875 ;
      RECT 6.060 9.580 6.220 9.875 ;
      RECT 8.990 9.580 9.150 9.875 ;
      RECT 11.920 9.580 12.080 9.875 ;
      RECT 14.850 9.580 15.010 9.875 ;
      RECT 17.780 9.580 17.940 9.875 ;
      RECT 20.710 9.580 20.870 9.875 ;
      RECT 3.065 9.875 3.355 10.165 ;
      RECT 5.995 9.875 6.285 10.165 ;
      RECT 8.925 9.875 9.215 10.165 ;
      RECT 11.855 9.875 12.145 10.165 ;
      RECT 14.785 9.875 15.075 10.165 ;
      RECT 17.715 9.875 18.005 10.165 ;
      RECT 20.645 9.875 20.935 10.165 ;
      RECT 1.875 10.475 2.165 10.765 ;
      RECT 1.940 10.765 2.100 12.100 ;
      RECT 22.315 11.075 22.605 11.365 ;
      RECT 22.380 11.365 22.540 12.100 ;
      RECT 34.150 12.010 34.410 12.270 ;
      RECT 37.080 12.010 37.340 12.270 ;
      RECT 40.010 12.010 40.270 12.270 ;
      RECT 42.940 12.010 43.200 12.270 ;
      RECT 34.200 12.270 34.360 12.565 ;
      RECT 37.130 12.270 37.290 12.565 ;
      RECT 40.060 12.270 40.220 12.565 ;
      RECT 42.990 12.270 43.150 12.565 ;
      RECT 12.110 12.320 12.370 12.580 ;
      RECT 34.135 12.565 34.425 12.855 ;
      RECT 37.065 12.565 37.355 12.855 ;
      RECT 39.995 12.565 40.285 12.855 ;
      RECT 42.925 12.565 43.215 12.855 ;
      RECT 12.160 12.580 12.320 12.875 ;
      RECT 12.095 12.875 12.385 13.165 ;
      RECT 35.325 13.165 35.615 13.455 ;
      RECT 38.255 13.165 38.545 13.455 ;
      RECT 41.185 13.165 41.475 13.455 ;
      RECT 44.115 13.165 44.405 13.455 ;
      RECT 35.390 13.455 35.550 17.110 ;
      RECT 38.320 13.455 38.480 17.110 ;
      RECT 41.250 13.455 41.410 17.110 ;
      RECT 44.180 13.455 44.340 17.110 ;
      RECT 0.340 14.100 28.940 14.400 ;
      RECT 32.945 14.365 33.235 14.655 ;
      RECT 35.875 14.365 36.165 14.655 ;
      RECT 38.805 14.365 39.095 14.655 ;
      RECT 41.735 14.365 42.025 14.655 ;
      RECT 33.010 14.655 33.170 17.110 ;
      RECT 35.940 14.655 36.100 17.110 ;
      RECT 38.870 14.655 39.030 17.110 ;
      RECT 41.800 14.655 41.960 17.110 ;
      RECT 34.150 17.310 34.410 17.570 ;
      RECT 37.080 17.310 37.340 17.570 ;
      RECT 40.010 17.310 40.270 17.570 ;
      RECT 42.940 17.310 43.200 17.570 ;
      RECT 34.200 17.570 34.360 17.865 ;
      RECT 37.130 17.570 37.290 17.865 ;
      RECT 40.060 17.570 40.220 17.865 ;
      RECT 42.990 17.570 43.150 17.865 ;
      RECT 34.135 17.865 34.425 18.155 ;
      RECT 37.065 17.865 37.355 18.155 ;
      RECT 39.995 17.865 40.285 18.155 ;
      RECT 42.925 17.865 43.215 18.155 ;
      RECT 35.325 18.465 35.615 18.755 ;
      RECT 38.255 18.465 38.545 18.755 ;
      RECT 41.185 18.465 41.475 18.755 ;
      RECT 44.115 18.465 44.405 18.755 ;
      RECT 35.390 18.755 35.550 22.410 ;
      RECT 38.320 18.755 38.480 22.410 ;
      RECT 41.250 18.755 41.410 22.410 ;
      RECT 44.180 18.755 44.340 22.410 ;
      RECT 32.945 19.665 33.235 19.955 ;
      RECT 35.875 19.665 36.165 19.955 ;
      RECT 38.805 19.665 39.095 19.955 ;
      RECT 41.735 19.665 42.025 19.955 ;
      RECT 33.010 19.955 33.170 22.410 ;
      RECT 35.940 19.955 36.100 22.410 ;
      RECT 38.870 19.955 39.030 22.410 ;
      RECT 41.800 19.955 41.960 22.410 ;
      RECT 34.150 22.610 34.410 22.870 ;
      RECT 37.080 22.610 37.340 22.870 ;
      RECT 40.010 22.610 40.270 22.870 ;
      RECT 42.940 22.610 43.200 22.870 ;
      RECT 34.200 22.870 34.360 23.165 ;
      RECT 37.130 22.870 37.290 23.165 ;
      RECT 40.060 22.870 40.220 23.165 ;
      RECT 42.990 22.870 43.150 23.165 ;
      RECT 34.135 23.165 34.425 23.455 ;
      RECT 37.065 23.165 37.355 23.455 ;
      RECT 39.995 23.165 40.285 23.455 ;
      RECT 42.925 23.165 43.215 23.455 ;
      RECT 35.325 23.765 35.615 24.055 ;
      RECT 38.255 23.765 38.545 24.055 ;
      RECT 41.185 23.765 41.475 24.055 ;
      RECT 44.115 23.765 44.405 24.055 ;
      RECT 35.390 24.055 35.550 27.710 ;
      RECT 38.320 24.055 38.480 27.710 ;
      RECT 41.250 24.055 41.410 27.710 ;
      RECT 44.180 24.055 44.340 27.710 ;
      RECT 32.945 24.965 33.235 25.255 ;
      RECT 35.875 24.965 36.165 25.255 ;
      RECT 38.805 24.965 39.095 25.255 ;
      RECT 41.735 24.965 42.025 25.255 ;
      RECT 33.010 25.255 33.170 27.710 ;
      RECT 35.940 25.255 36.100 27.710 ;
      RECT 38.870 25.255 39.030 27.710 ;
      RECT 41.800 25.255 41.960 27.710 ;
      RECT 34.150 27.910 34.410 28.170 ;
      RECT 37.080 27.910 37.340 28.170 ;
      RECT 40.010 27.910 40.270 28.170 ;
      RECT 42.940 27.910 43.200 28.170 ;
      RECT 34.200 28.170 34.360 28.465 ;
      RECT 37.130 28.170 37.290 28.465 ;
      RECT 40.060 28.170 40.220 28.465 ;
      RECT 42.990 28.170 43.150 28.465 ;
      RECT 34.135 28.465 34.425 28.755 ;
      RECT 37.065 28.465 37.355 28.755 ;
      RECT 39.995 28.465 40.285 28.755 ;
      RECT 42.925 28.465 43.215 28.755 ;
      RECT 44.115 29.065 44.405 29.355 ;
      RECT 44.180 29.355 44.340 36.610 ;
      RECT 38.255 30.265 38.545 30.555 ;
      RECT 38.320 30.555 38.480 36.610 ;
      RECT 35.875 31.465 36.165 31.755 ;
      RECT 41.185 31.465 41.475 31.755 ;
      RECT 35.940 31.755 36.100 36.610 ;
      RECT 41.250 31.755 41.410 36.610 ;
      RECT 35.325 32.665 35.615 32.955 ;
      RECT 35.390 32.955 35.550 36.610 ;
      RECT 38.805 33.265 39.095 33.555 ;
      RECT 41.735 33.265 42.025 33.555 ;
      RECT 38.870 33.555 39.030 36.610 ;
      RECT 41.800 33.555 41.960 36.610 ;
      RECT 32.945 33.865 33.235 34.155 ;
      RECT 33.010 34.155 33.170 36.610 ;
      RECT 34.150 36.810 34.410 37.070 ;
      RECT 37.080 36.810 37.340 37.070 ;
      RECT 40.010 36.810 40.270 37.070 ;
      RECT 42.940 36.810 43.200 37.070 ;
      RECT 34.200 37.070 34.360 37.365 ;
      RECT 37.130 37.070 37.290 38.565 ;
      RECT 40.060 37.070 40.220 39.765 ;
      RECT 42.990 37.070 43.150 37.365 ;
      RECT 34.135 37.365 34.425 37.655 ;
      RECT 42.925 37.365 43.215 37.655 ;
      RECT 37.065 38.565 37.355 38.855 ;
      RECT 39.995 39.765 40.285 40.055 ;
      RECT 38.375 40.365 38.665 40.655 ;
      RECT 38.440 40.655 38.600 44.640 ;
      RECT 35.935 41.565 36.225 41.855 ;
      RECT 36.000 41.855 36.160 44.640 ;
      RECT 32.945 42.165 33.235 42.455 ;
      RECT 33.010 42.455 33.170 45.510 ;
      RECT 35.325 42.765 35.615 43.055 ;
      RECT 35.390 43.055 35.550 45.510 ;
      RECT 37.170 44.860 37.430 45.120 ;
      RECT 37.220 45.120 37.380 47.465 ;
      RECT 34.150 45.710 34.410 45.970 ;
      RECT 34.200 45.970 34.360 46.265 ;
      RECT 34.135 46.265 34.425 46.555 ;
      RECT 37.155 47.465 37.445 47.755 ;
      RECT 38.185 48.065 38.475 48.355 ;
      RECT 38.250 48.355 38.410 54.910 ;
      RECT 36.805 49.265 37.095 49.555 ;
      RECT 36.870 49.555 37.030 54.910 ;
      RECT 34.325 50.465 34.615 50.755 ;
      RECT 36.255 50.465 36.545 50.755 ;
      RECT 34.390 50.755 34.550 56.410 ;
      RECT 36.320 50.755 36.480 56.410 ;
      RECT 32.945 51.665 33.235 51.955 ;
      RECT 34.875 51.665 35.165 51.955 ;
      RECT 33.010 51.955 33.170 56.410 ;
      RECT 34.940 51.955 35.100 56.410 ;
      RECT 37.510 55.110 37.770 55.370 ;
      RECT 37.560 55.370 37.720 58.365 ;
      RECT 33.650 56.610 33.910 56.870 ;
      RECT 35.580 56.610 35.840 56.870 ;
      RECT 33.700 56.870 33.860 57.165 ;
      RECT 35.630 56.870 35.790 57.165 ;
      RECT 33.635 57.165 33.925 57.455 ;
      RECT 35.565 57.165 35.855 57.455 ;
      RECT 37.495 58.365 37.785 58.655 ;
      RECT 32.945 58.965 33.235 59.255 ;
      RECT 33.010 59.255 33.170 61.310 ;
      RECT 37.325 59.565 37.615 59.855 ;
      RECT 37.390 59.855 37.550 61.310 ;
      RECT 35.150 61.510 35.410 61.770 ;
      RECT 35.200 61.770 35.360 62.065 ;
      RECT 35.135 62.065 35.425 62.355 ;
      RECT 32.945 62.665 33.235 62.955 ;
      RECT 33.010 62.955 33.170 64.310 ;
      RECT 43.325 63.265 43.615 63.555 ;
      RECT 43.390 63.555 43.550 64.310 ;
      RECT 38.150 64.510 38.410 64.770 ;
      RECT 38.200 64.770 38.360 65.065 ;
      RECT 38.135 65.065 38.425 65.355 ;
      RECT 31.410 66.290 52.540 66.590 ;
    LAYER Metal2 ;
      RECT 45.410 0.080 45.810 0.480 ;
      RECT 23.610 0.290 24.010 0.690 ;
      RECT 38.250 1.360 49.960 1.660 ;
      RECT 21.830 1.570 27.560 1.870 ;
      RECT 35.870 2.560 50.560 2.860 ;
      RECT 18.900 2.770 25.160 3.070 ;
      RECT 32.940 3.160 45.760 3.460 ;
      RECT 35.320 3.760 46.360 4.060 ;
      RECT 10.110 3.970 26.360 4.270 ;
      RECT 7.180 5.170 24.560 5.470 ;
      RECT 1.870 5.770 23.960 6.070 ;
      RECT 4.250 6.370 26.960 6.670 ;
      RECT 34.130 7.260 46.360 7.560 ;
      RECT 35.320 7.860 49.960 8.160 ;
      RECT 32.940 9.060 50.560 9.360 ;
      RECT 3.060 9.870 26.960 10.170 ;
      RECT 1.870 10.470 23.960 10.770 ;
      RECT 22.310 11.070 25.760 11.370 ;
      RECT 34.130 12.560 46.360 12.860 ;
      RECT 12.090 12.870 26.360 13.170 ;
      RECT 35.320 13.160 49.960 13.460 ;
      RECT 32.940 14.360 50.560 14.660 ;
      RECT 34.130 17.860 46.360 18.160 ;
      RECT 35.320 18.460 49.960 18.760 ;
      RECT 32.940 19.660 50.560 19.960 ;
      RECT 34.130 23.160 46.360 23.460 ;
      RECT 35.320 23.760 49.960 24.060 ;
      RECT 32.940 24.960 50.560 25.260 ;
      RECT 34.130 28.460 46.360 28.760 ;
      RECT 44.110 29.060 47.560 29.360 ;
      RECT 38.250 30.260 48.160 30.560 ;
      RECT 35.870 31.460 51.160 31.760 ;
      RECT 35.320 32.660 49.960 32.960 ;
      RECT 38.800 33.260 45.760 33.560 ;
      RECT 32.940 33.860 50.560 34.160 ;
      RECT 34.130 37.360 46.360 37.660 ;
      RECT 37.060 38.560 49.360 38.860 ;
      RECT 39.990 39.760 48.160 40.060 ;
      RECT 38.370 40.360 48.760 40.660 ;
      RECT 35.930 41.560 46.360 41.860 ;
      RECT 32.940 42.160 45.760 42.460 ;
      RECT 35.320 42.760 47.560 43.060 ;
      RECT 34.130 46.260 46.360 46.560 ;
      RECT 37.150 47.460 47.560 47.760 ;
      RECT 38.180 48.060 46.960 48.360 ;
      RECT 36.800 49.260 50.560 49.560 ;
      RECT 34.320 50.460 48.760 50.760 ;
      RECT 32.940 51.660 49.960 51.960 ;
      RECT 33.630 57.160 49.360 57.460 ;
      RECT 37.490 58.360 46.960 58.660 ;
      RECT 32.940 58.960 45.760 59.260 ;
      RECT 37.320 59.560 50.560 59.860 ;
      RECT 35.130 62.060 46.960 62.360 ;
      RECT 32.940 62.660 45.760 62.960 ;
      RECT 43.320 63.260 49.360 63.560 ;
      RECT 38.130 65.060 49.360 65.360 ;
    LAYER Metal3 ;
      RECT 45.460 0.130 45.760 74.420 ;
      RECT 23.660 0.340 23.960 74.420 ;
      RECT 49.660 1.360 49.960 65.660 ;
      RECT 27.260 1.570 27.560 70.420 ;
      RECT 50.260 2.560 50.560 65.660 ;
      RECT 24.860 2.770 25.160 72.820 ;
      RECT 46.060 3.760 46.360 71.620 ;
      RECT 26.060 3.970 26.360 68.020 ;
      RECT 24.260 5.170 24.560 71.620 ;
      RECT 26.660 6.370 26.960 69.220 ;
      RECT 25.460 11.070 25.760 74.020 ;
      RECT 47.260 29.060 47.560 74.020 ;
      RECT 47.860 30.260 48.160 74.420 ;
      RECT 50.860 31.460 51.160 65.660 ;
      RECT 49.060 38.560 49.360 74.420 ;
      RECT 48.460 40.360 48.760 74.420 ;
      RECT 46.660 48.060 46.960 72.820 ;
    LAYER Metal4 ;
      RECT 26.060 67.720 48.160 68.020 ;
      RECT 23.660 68.320 25.660 68.620 ;
      RECT 26.660 68.920 48.760 69.220 ;
      RECT 45.460 69.520 47.460 69.820 ;
      RECT 27.260 70.120 49.360 70.420 ;
      RECT 24.260 71.320 46.360 71.620 ;
      RECT 24.860 72.520 46.960 72.820 ;
      RECT 25.460 73.720 47.560 74.020 ;
  END
END cmp_bias

END LIBRARY
