# written by dibso build from comparator.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO comparator
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN comparator ;
  SIZE 128.650 BY 76.450 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 23.660 38.110 25.660 38.410 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 62.820 39.310 64.820 39.610 ;
    END
  END VSS
  PIN INP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 81.020 37.510 83.020 37.810 ;
    END
  END INP
  PIN INN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 81.620 38.710 83.620 39.010 ;
    END
  END INN
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 125.040 39.910 127.040 40.210 ;
    END
  END OUT
  OBS
    LAYER Metal1 ;
      RECT 30.810 0.130 49.400 0.430 ;
      RECT 51.660 0.130 74.520 0.430 ;
      RECT 76.780 0.130 96.110 0.430 ;
      RECT 116.250 0.130 128.520 0.430 ;
      RECT 0.340 0.340 28.340 0.640 ;
      RECT 98.580 0.340 113.780 0.640 ;
      RECT 30.810 0.430 31.110 23.690 ;
      RECT 49.100 0.430 49.400 23.690 ;
      RECT 51.660 0.430 51.960 28.980 ;
      RECT 74.220 0.430 74.520 28.980 ;
      RECT 76.780 0.430 77.080 4.910 ;
      RECT 95.810 0.430 96.110 4.910 ;
      RECT 116.250 0.430 116.550 12.690 ;
      RECT 128.220 0.430 128.520 12.690 ;
      RECT 0.340 0.640 0.640 14.100 ;
      RECT 28.040 0.640 28.340 14.100 ;
      RECT 98.580 0.640 98.880 17.000 ;
      RECT 113.480 0.640 113.780 17.000 ;
      RECT 37.585 1.365 37.875 1.655 ;
      RECT 39.515 1.365 39.805 1.655 ;
      RECT 41.445 1.365 41.735 1.655 ;
      RECT 43.375 1.365 43.665 1.655 ;
      RECT 70.510 1.365 70.970 3.310 ;
      RECT 83.625 1.365 83.915 1.655 ;
      RECT 86.555 1.365 86.845 1.655 ;
      RECT 123.095 1.365 123.385 1.655 ;
      RECT 10.115 1.575 10.405 1.865 ;
      RECT 13.045 1.575 13.335 1.865 ;
      RECT 106.495 1.575 106.785 1.865 ;
      RECT 37.650 1.655 37.810 7.910 ;
      RECT 39.580 1.655 39.740 7.910 ;
      RECT 41.510 1.655 41.670 7.910 ;
      RECT 43.440 1.655 43.600 7.910 ;
      RECT 83.690 1.655 83.850 4.710 ;
      RECT 86.620 1.655 86.780 4.710 ;
      RECT 123.160 1.655 123.320 4.310 ;
      RECT 10.180 1.865 10.340 6.120 ;
      RECT 13.110 1.865 13.270 6.120 ;
      RECT 106.560 1.865 106.720 3.420 ;
      RECT 36.205 1.965 36.495 2.255 ;
      RECT 38.135 1.965 38.425 2.255 ;
      RECT 40.065 1.965 40.355 2.255 ;
      RECT 41.995 1.965 42.285 2.255 ;
      RECT 53.410 1.965 53.870 3.310 ;
      RECT 81.245 1.965 81.535 2.255 ;
      RECT 84.175 1.965 84.465 2.255 ;
      RECT 120.165 1.965 120.455 2.255 ;
      RECT 7.185 2.175 7.475 2.465 ;
      RECT 100.115 2.175 100.405 2.465 ;
      RECT 36.270 2.255 36.430 7.910 ;
      RECT 38.200 2.255 38.360 7.910 ;
      RECT 40.130 2.255 40.290 7.910 ;
      RECT 42.060 2.255 42.220 7.910 ;
      RECT 81.310 2.255 81.470 4.710 ;
      RECT 84.240 2.255 84.400 4.710 ;
      RECT 120.230 2.255 120.390 4.310 ;
      RECT 7.250 2.465 7.410 6.120 ;
      RECT 100.180 2.465 100.340 3.420 ;
      RECT 33.725 2.565 34.015 2.855 ;
      RECT 35.655 2.565 35.945 2.855 ;
      RECT 117.785 2.565 118.075 2.855 ;
      RECT 120.715 2.565 121.005 2.855 ;
      RECT 78.380 2.710 78.540 4.910 ;
      RECT 80.760 2.710 80.920 4.910 ;
      RECT 87.170 2.710 87.330 4.910 ;
      RECT 89.550 2.710 89.710 4.910 ;
      RECT 4.255 2.775 4.545 3.065 ;
      RECT 33.790 2.855 33.950 7.910 ;
      RECT 35.720 2.855 35.880 7.910 ;
      RECT 117.850 2.855 118.010 4.310 ;
      RECT 120.780 2.855 120.940 4.310 ;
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
      RECT 103.320 3.620 103.580 3.880 ;
      RECT 1.940 3.665 2.100 6.120 ;
      RECT 4.870 3.665 5.030 6.120 ;
      RECT 7.800 3.665 7.960 6.120 ;
      RECT 10.730 3.665 10.890 6.120 ;
      RECT 103.370 3.880 103.530 4.175 ;
      RECT 103.305 4.175 103.595 4.465 ;
      RECT 118.990 4.510 119.250 4.770 ;
      RECT 121.920 4.510 122.180 4.770 ;
      RECT 119.040 4.770 119.200 5.065 ;
      RECT 121.970 4.770 122.130 5.065 ;
      RECT 106.555 4.775 106.845 5.065 ;
      RECT 76.780 4.910 80.920 5.170 ;
      RECT 82.450 4.910 82.710 5.170 ;
      RECT 85.380 4.910 85.640 5.170 ;
      RECT 87.170 4.910 96.110 5.170 ;
      RECT 106.620 5.065 106.780 6.400 ;
      RECT 118.975 5.065 119.265 5.355 ;
      RECT 121.905 5.065 122.195 5.355 ;
      RECT 76.780 5.170 77.080 9.610 ;
      RECT 82.500 5.170 82.660 5.465 ;
      RECT 85.430 5.170 85.590 5.465 ;
      RECT 95.810 5.170 96.110 9.610 ;
      RECT 100.115 5.375 100.405 5.665 ;
      RECT 82.435 5.465 82.725 5.755 ;
      RECT 85.365 5.465 85.655 5.755 ;
      RECT 100.180 5.665 100.340 6.400 ;
      RECT 118.665 5.665 118.955 5.955 ;
      RECT 118.730 5.955 118.890 7.510 ;
      RECT 83.625 6.065 83.915 6.355 ;
      RECT 86.555 6.065 86.845 6.355 ;
      RECT 117.785 6.265 118.075 6.555 ;
      RECT 3.080 6.320 3.340 6.580 ;
      RECT 6.010 6.320 6.270 6.580 ;
      RECT 8.940 6.320 9.200 6.580 ;
      RECT 11.870 6.320 12.130 6.580 ;
      RECT 83.690 6.355 83.850 9.410 ;
      RECT 86.620 6.355 86.780 9.410 ;
      RECT 117.850 6.555 118.010 7.510 ;
      RECT 3.130 6.580 3.290 6.875 ;
      RECT 6.060 6.580 6.220 6.875 ;
      RECT 8.990 6.580 9.150 6.875 ;
      RECT 11.920 6.580 12.080 6.875 ;
      RECT 103.350 6.620 103.610 6.880 ;
      RECT 81.245 6.665 81.535 6.955 ;
      RECT 84.175 6.665 84.465 6.955 ;
      RECT 3.065 6.875 3.355 7.165 ;
      RECT 5.995 6.875 6.285 7.165 ;
      RECT 8.925 6.875 9.215 7.165 ;
      RECT 11.855 6.875 12.145 7.165 ;
      RECT 103.400 6.880 103.560 7.175 ;
      RECT 81.310 6.955 81.470 9.410 ;
      RECT 84.240 6.955 84.400 9.410 ;
      RECT 103.335 7.175 103.625 7.465 ;
      RECT 78.380 7.410 78.540 9.610 ;
      RECT 80.760 7.410 80.920 9.610 ;
      RECT 87.170 7.410 87.330 9.610 ;
      RECT 89.550 7.410 89.710 9.610 ;
      RECT 22.315 7.475 22.605 7.765 ;
      RECT 118.240 7.710 118.500 7.970 ;
      RECT 22.380 7.765 22.540 9.100 ;
      RECT 102.425 7.775 102.715 8.065 ;
      RECT 118.290 7.970 118.450 8.265 ;
      RECT 102.490 8.065 102.650 10.720 ;
      RECT 1.875 8.075 2.165 8.365 ;
      RECT 33.050 8.110 33.310 8.370 ;
      RECT 34.980 8.110 35.240 8.370 ;
      RECT 36.910 8.110 37.170 8.370 ;
      RECT 38.840 8.110 39.100 8.370 ;
      RECT 40.770 8.110 41.030 8.370 ;
      RECT 42.700 8.110 42.960 8.370 ;
      RECT 118.225 8.265 118.515 8.555 ;
      RECT 1.940 8.365 2.100 9.100 ;
      RECT 33.100 8.370 33.260 8.665 ;
      RECT 35.030 8.370 35.190 8.665 ;
      RECT 36.960 8.370 37.120 8.665 ;
      RECT 38.890 8.370 39.050 8.665 ;
      RECT 40.820 8.370 40.980 8.665 ;
      RECT 42.750 8.370 42.910 8.665 ;
      RECT 100.995 8.375 101.285 8.665 ;
      RECT 33.035 8.665 33.325 8.955 ;
      RECT 34.965 8.665 35.255 8.955 ;
      RECT 36.895 8.665 37.185 8.955 ;
      RECT 38.825 8.665 39.115 8.955 ;
      RECT 40.755 8.665 41.045 8.955 ;
      RECT 42.685 8.665 42.975 8.955 ;
      RECT 101.060 8.665 101.220 10.720 ;
      RECT 118.295 8.865 118.585 9.155 ;
      RECT 100.115 8.975 100.405 9.265 ;
      RECT 101.545 8.975 101.835 9.265 ;
      RECT 118.360 9.155 118.520 10.710 ;
      RECT 41.995 9.265 42.285 9.555 ;
      RECT 100.180 9.265 100.340 10.720 ;
      RECT 101.610 9.265 101.770 10.720 ;
      RECT 12.110 9.320 12.370 9.580 ;
      RECT 117.785 9.465 118.075 9.755 ;
      RECT 42.060 9.555 42.220 14.910 ;
      RECT 12.160 9.580 12.320 9.875 ;
      RECT 76.780 9.610 80.920 9.870 ;
      RECT 82.450 9.610 82.710 9.870 ;
      RECT 85.380 9.610 85.640 9.870 ;
      RECT 87.170 9.610 96.110 9.870 ;
      RECT 117.850 9.755 118.010 10.710 ;
      RECT 41.445 9.865 41.735 10.155 ;
      RECT 76.780 9.870 77.080 16.910 ;
      RECT 82.500 9.870 82.660 10.165 ;
      RECT 85.430 9.870 85.590 10.165 ;
      RECT 95.810 9.870 96.110 16.910 ;
      RECT 12.095 9.875 12.385 10.165 ;
      RECT 41.510 10.155 41.670 16.410 ;
      RECT 82.435 10.165 82.725 10.455 ;
      RECT 85.365 10.165 85.655 10.455 ;
      RECT 40.065 10.465 40.355 10.755 ;
      RECT 22.315 10.475 22.605 10.765 ;
      RECT 40.130 10.755 40.290 16.410 ;
      RECT 22.380 10.765 22.540 12.100 ;
      RECT 83.555 10.765 83.845 11.055 ;
      RECT 85.485 10.765 85.775 11.055 ;
      RECT 118.055 10.910 118.315 11.170 ;
      RECT 100.570 10.920 100.830 11.180 ;
      RECT 102.000 10.920 102.260 11.180 ;
      RECT 83.620 11.055 83.780 16.710 ;
      RECT 85.550 11.055 85.710 16.710 ;
      RECT 33.725 11.065 34.015 11.355 ;
      RECT 35.655 11.065 35.945 11.355 ;
      RECT 37.585 11.065 37.875 11.355 ;
      RECT 39.515 11.065 39.805 11.355 ;
      RECT 43.375 11.065 43.665 11.355 ;
      RECT 1.875 11.075 2.165 11.365 ;
      RECT 118.105 11.170 118.265 11.465 ;
      RECT 100.620 11.180 100.780 11.475 ;
      RECT 102.050 11.180 102.210 12.075 ;
      RECT 33.790 11.355 33.950 16.410 ;
      RECT 35.720 11.355 35.880 16.410 ;
      RECT 37.650 11.355 37.810 16.410 ;
      RECT 39.580 11.355 39.740 16.410 ;
      RECT 43.440 11.355 43.600 14.910 ;
      RECT 1.940 11.365 2.100 12.100 ;
      RECT 81.625 11.365 81.915 11.655 ;
      RECT 87.415 11.365 87.705 11.655 ;
      RECT 118.040 11.465 118.330 11.755 ;
      RECT 100.555 11.475 100.845 11.765 ;
      RECT 81.690 11.655 81.850 16.710 ;
      RECT 87.480 11.655 87.640 16.710 ;
      RECT 32.345 11.665 32.635 11.955 ;
      RECT 34.275 11.665 34.565 11.955 ;
      RECT 36.205 11.665 36.495 11.955 ;
      RECT 38.135 11.665 38.425 11.955 ;
      RECT 32.410 11.955 32.570 16.410 ;
      RECT 34.340 11.955 34.500 16.410 ;
      RECT 36.270 11.955 36.430 16.410 ;
      RECT 38.200 11.955 38.360 16.410 ;
      RECT 80.245 11.965 80.535 12.255 ;
      RECT 82.175 11.965 82.465 12.255 ;
      RECT 84.105 11.965 84.395 12.255 ;
      RECT 86.035 11.965 86.325 12.255 ;
      RECT 101.985 12.075 102.275 12.365 ;
      RECT 80.310 12.255 80.470 16.710 ;
      RECT 82.240 12.255 82.400 16.710 ;
      RECT 84.170 12.255 84.330 16.710 ;
      RECT 86.100 12.255 86.260 16.710 ;
      RECT 12.110 12.320 12.370 12.580 ;
      RECT 12.160 12.580 12.320 12.875 ;
      RECT 100.625 12.675 100.915 12.965 ;
      RECT 116.250 12.690 128.520 12.990 ;
      RECT 78.380 12.710 78.540 16.910 ;
      RECT 79.760 12.710 79.920 16.910 ;
      RECT 88.030 12.710 88.190 16.910 ;
      RECT 89.410 12.710 89.570 16.910 ;
      RECT 12.095 12.875 12.385 13.165 ;
      RECT 100.690 12.965 100.850 15.020 ;
      RECT 100.115 13.275 100.405 13.565 ;
      RECT 100.180 13.565 100.340 15.020 ;
      RECT 0.340 14.100 28.340 14.400 ;
      RECT 42.700 15.110 42.960 15.370 ;
      RECT 100.385 15.220 100.645 15.480 ;
      RECT 42.750 15.370 42.910 17.765 ;
      RECT 100.435 15.480 100.595 15.775 ;
      RECT 100.370 15.775 100.660 16.065 ;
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
      RECT 76.780 16.910 79.920 17.170 ;
      RECT 80.950 16.910 81.210 17.170 ;
      RECT 82.880 16.910 83.140 17.170 ;
      RECT 84.810 16.910 85.070 17.170 ;
      RECT 86.740 16.910 87.000 17.170 ;
      RECT 88.030 16.910 96.110 17.170 ;
      RECT 98.580 17.000 113.780 17.300 ;
      RECT 33.035 17.165 33.325 17.455 ;
      RECT 34.965 17.165 35.255 17.455 ;
      RECT 36.895 17.165 37.185 17.455 ;
      RECT 38.825 17.165 39.115 17.455 ;
      RECT 40.755 17.165 41.045 17.455 ;
      RECT 76.780 17.170 77.080 24.810 ;
      RECT 81.000 17.170 81.160 17.465 ;
      RECT 82.930 17.170 83.090 18.065 ;
      RECT 84.860 17.170 85.020 18.065 ;
      RECT 86.790 17.170 86.950 17.465 ;
      RECT 95.810 17.170 96.110 24.810 ;
      RECT 80.935 17.465 81.225 17.755 ;
      RECT 86.725 17.465 87.015 17.755 ;
      RECT 42.685 17.765 42.975 18.055 ;
      RECT 82.865 18.065 83.155 18.355 ;
      RECT 84.795 18.065 85.085 18.355 ;
      RECT 34.725 18.365 35.015 18.655 ;
      RECT 34.790 18.655 34.950 21.710 ;
      RECT 83.555 18.665 83.845 18.955 ;
      RECT 85.485 18.665 85.775 18.955 ;
      RECT 83.620 18.955 83.780 24.610 ;
      RECT 85.550 18.955 85.710 24.610 ;
      RECT 32.345 18.965 32.635 19.255 ;
      RECT 32.410 19.255 32.570 21.710 ;
      RECT 81.625 19.265 81.915 19.555 ;
      RECT 87.415 19.265 87.705 19.555 ;
      RECT 81.690 19.555 81.850 24.610 ;
      RECT 87.480 19.555 87.640 24.610 ;
      RECT 80.245 19.865 80.535 20.155 ;
      RECT 82.175 19.865 82.465 20.155 ;
      RECT 84.105 19.865 84.395 20.155 ;
      RECT 86.035 19.865 86.325 20.155 ;
      RECT 80.310 20.155 80.470 24.610 ;
      RECT 82.240 20.155 82.400 24.610 ;
      RECT 84.170 20.155 84.330 24.610 ;
      RECT 86.100 20.155 86.260 24.610 ;
      RECT 78.380 20.610 78.540 24.810 ;
      RECT 79.760 20.610 79.920 24.810 ;
      RECT 88.030 20.610 88.190 24.810 ;
      RECT 89.410 20.610 89.570 24.810 ;
      RECT 33.550 21.910 33.810 22.170 ;
      RECT 33.600 22.170 33.760 22.465 ;
      RECT 33.535 22.465 33.825 22.755 ;
      RECT 30.810 23.690 49.400 23.990 ;
      RECT 76.780 24.810 79.920 25.070 ;
      RECT 80.950 24.810 81.210 25.070 ;
      RECT 82.880 24.810 83.140 25.070 ;
      RECT 84.810 24.810 85.070 25.070 ;
      RECT 86.740 24.810 87.000 25.070 ;
      RECT 88.030 24.810 96.110 25.070 ;
      RECT 76.780 25.070 77.080 27.190 ;
      RECT 81.000 25.070 81.160 25.365 ;
      RECT 82.930 25.070 83.090 25.965 ;
      RECT 84.860 25.070 85.020 25.965 ;
      RECT 86.790 25.070 86.950 25.365 ;
      RECT 95.810 25.070 96.110 27.190 ;
      RECT 80.935 25.365 81.225 25.655 ;
      RECT 86.725 25.365 87.015 25.655 ;
      RECT 82.865 25.965 83.155 26.255 ;
      RECT 84.795 25.965 85.085 26.255 ;
      RECT 76.780 27.190 96.110 27.490 ;
      RECT 53.410 27.570 55.770 27.870 ;
      RECT 57.210 27.570 59.570 27.870 ;
      RECT 61.010 27.570 63.370 27.870 ;
      RECT 64.810 27.570 67.170 27.870 ;
      RECT 68.610 27.570 70.970 27.870 ;
      RECT 51.660 28.980 74.520 29.280 ;
      RECT 0.130 48.540 64.500 48.840 ;
      RECT 66.970 48.750 86.300 49.050 ;
      RECT 88.980 48.750 114.690 49.050 ;
      RECT 0.130 48.840 0.430 50.960 ;
      RECT 64.200 48.840 64.500 50.960 ;
      RECT 66.970 49.050 67.270 51.170 ;
      RECT 86.000 49.050 86.300 51.170 ;
      RECT 88.980 49.050 89.280 51.170 ;
      RECT 114.390 49.050 114.690 51.170 ;
      RECT 13.715 49.775 14.005 50.065 ;
      RECT 23.575 49.775 23.865 50.065 ;
      RECT 33.435 49.775 33.725 50.065 ;
      RECT 43.295 49.775 43.585 50.065 ;
      RECT 53.155 49.775 53.445 50.065 ;
      RECT 71.805 49.985 72.095 50.275 ;
      RECT 73.235 49.985 73.525 50.275 ;
      RECT 95.065 49.985 95.355 50.275 ;
      RECT 96.995 49.985 97.285 50.275 ;
      RECT 102.785 49.985 103.075 50.275 ;
      RECT 104.715 49.985 105.005 50.275 ;
      RECT 13.780 50.065 13.940 50.960 ;
      RECT 23.640 50.065 23.800 50.960 ;
      RECT 33.500 50.065 33.660 50.960 ;
      RECT 43.360 50.065 43.520 50.960 ;
      RECT 53.220 50.065 53.380 50.960 ;
      RECT 71.870 50.275 72.030 51.170 ;
      RECT 73.300 50.275 73.460 51.170 ;
      RECT 95.130 50.275 95.290 51.170 ;
      RECT 97.060 50.275 97.220 51.170 ;
      RECT 102.850 50.275 103.010 51.170 ;
      RECT 104.780 50.275 104.940 51.170 ;
      RECT 8.785 50.375 9.075 50.665 ;
      RECT 18.645 50.375 18.935 50.665 ;
      RECT 28.505 50.375 28.795 50.665 ;
      RECT 38.365 50.375 38.655 50.665 ;
      RECT 48.225 50.375 48.515 50.665 ;
      RECT 70.375 50.585 70.665 50.875 ;
      RECT 74.665 50.585 74.955 50.875 ;
      RECT 93.135 50.585 93.425 50.875 ;
      RECT 98.925 50.585 99.215 50.875 ;
      RECT 100.855 50.585 101.145 50.875 ;
      RECT 106.645 50.585 106.935 50.875 ;
      RECT 8.850 50.665 9.010 50.960 ;
      RECT 18.710 50.665 18.870 50.960 ;
      RECT 28.570 50.665 28.730 50.960 ;
      RECT 38.430 50.665 38.590 50.960 ;
      RECT 48.290 50.665 48.450 50.960 ;
      RECT 70.440 50.875 70.600 51.170 ;
      RECT 74.730 50.875 74.890 51.170 ;
      RECT 93.200 50.875 93.360 51.170 ;
      RECT 98.990 50.875 99.150 51.170 ;
      RECT 100.920 50.875 101.080 51.170 ;
      RECT 106.710 50.875 106.870 51.170 ;
      RECT 0.130 50.960 6.270 51.220 ;
      RECT 8.800 50.960 9.060 51.220 ;
      RECT 13.730 50.960 13.990 51.220 ;
      RECT 18.660 50.960 18.920 51.220 ;
      RECT 23.590 50.960 23.850 51.220 ;
      RECT 28.520 50.960 28.780 51.220 ;
      RECT 33.450 50.960 33.710 51.220 ;
      RECT 38.380 50.960 38.640 51.220 ;
      RECT 43.310 50.960 43.570 51.220 ;
      RECT 48.240 50.960 48.500 51.220 ;
      RECT 53.170 50.960 53.430 51.220 ;
      RECT 55.960 50.960 64.500 51.220 ;
      RECT 66.970 51.170 69.610 51.430 ;
      RECT 70.390 51.170 70.650 51.430 ;
      RECT 71.820 51.170 72.080 51.430 ;
      RECT 73.250 51.170 73.510 51.430 ;
      RECT 74.680 51.170 74.940 51.430 ;
      RECT 75.720 51.170 86.300 51.430 ;
      RECT 88.980 51.170 92.120 51.430 ;
      RECT 93.150 51.170 93.410 51.430 ;
      RECT 95.080 51.170 95.340 51.430 ;
      RECT 97.010 51.170 97.270 51.430 ;
      RECT 98.940 51.170 99.200 51.430 ;
      RECT 100.870 51.170 101.130 51.430 ;
      RECT 102.800 51.170 103.060 51.430 ;
      RECT 104.730 51.170 104.990 51.430 ;
      RECT 106.660 51.170 106.920 51.430 ;
      RECT 107.950 51.170 114.690 51.430 ;
      RECT 0.130 51.220 0.430 55.360 ;
      RECT 1.730 51.220 1.890 51.920 ;
      RECT 6.110 51.220 6.270 51.920 ;
      RECT 55.960 51.220 56.120 51.920 ;
      RECT 60.340 51.220 60.500 51.920 ;
      RECT 64.200 51.220 64.500 55.360 ;
      RECT 6.660 51.420 6.820 52.375 ;
      RECT 11.040 51.420 11.200 52.975 ;
      RECT 11.590 51.420 11.750 52.375 ;
      RECT 15.970 51.420 16.130 53.575 ;
      RECT 16.520 51.420 16.680 52.375 ;
      RECT 20.900 51.420 21.060 53.575 ;
      RECT 21.450 51.420 21.610 52.375 ;
      RECT 25.830 51.420 25.990 52.975 ;
      RECT 26.380 51.420 26.540 52.375 ;
      RECT 30.760 51.420 30.920 52.975 ;
      RECT 31.310 51.420 31.470 52.375 ;
      RECT 35.690 51.420 35.850 53.575 ;
      RECT 36.240 51.420 36.400 52.375 ;
      RECT 40.620 51.420 40.780 53.575 ;
      RECT 41.170 51.420 41.330 52.375 ;
      RECT 45.550 51.420 45.710 52.975 ;
      RECT 46.100 51.420 46.260 52.375 ;
      RECT 50.480 51.420 50.640 52.975 ;
      RECT 51.030 51.420 51.190 52.375 ;
      RECT 55.410 51.420 55.570 53.575 ;
      RECT 66.970 51.430 67.270 59.070 ;
      RECT 68.570 51.430 68.730 55.630 ;
      RECT 69.450 51.430 69.610 55.630 ;
      RECT 75.720 51.430 75.880 55.630 ;
      RECT 76.600 51.430 76.760 55.630 ;
      RECT 86.000 51.430 86.300 59.070 ;
      RECT 88.980 51.430 89.280 58.270 ;
      RECT 90.580 51.430 90.740 53.630 ;
      RECT 91.960 51.430 92.120 53.630 ;
      RECT 107.950 51.430 108.110 53.630 ;
      RECT 109.330 51.430 109.490 53.630 ;
      RECT 114.390 51.430 114.690 58.270 ;
      RECT 70.000 51.630 70.160 56.085 ;
      RECT 70.880 51.630 71.040 56.685 ;
      RECT 71.430 51.630 71.590 56.085 ;
      RECT 72.310 51.630 72.470 57.285 ;
      RECT 72.860 51.630 73.020 56.085 ;
      RECT 73.740 51.630 73.900 57.285 ;
      RECT 74.290 51.630 74.450 56.085 ;
      RECT 75.170 51.630 75.330 56.685 ;
      RECT 92.510 51.630 92.670 54.085 ;
      RECT 93.890 51.630 94.050 54.685 ;
      RECT 94.440 51.630 94.600 54.085 ;
      RECT 95.820 51.630 95.980 55.285 ;
      RECT 96.370 51.630 96.530 54.085 ;
      RECT 97.750 51.630 97.910 55.885 ;
      RECT 98.300 51.630 98.460 54.085 ;
      RECT 99.680 51.630 99.840 56.485 ;
      RECT 100.230 51.630 100.390 54.085 ;
      RECT 101.610 51.630 101.770 56.485 ;
      RECT 102.160 51.630 102.320 54.085 ;
      RECT 103.540 51.630 103.700 55.885 ;
      RECT 104.090 51.630 104.250 54.085 ;
      RECT 105.470 51.630 105.630 55.285 ;
      RECT 106.020 51.630 106.180 54.085 ;
      RECT 107.400 51.630 107.560 54.685 ;
      RECT 6.595 52.375 6.885 52.665 ;
      RECT 11.525 52.375 11.815 52.665 ;
      RECT 16.455 52.375 16.745 52.665 ;
      RECT 21.385 52.375 21.675 52.665 ;
      RECT 26.315 52.375 26.605 52.665 ;
      RECT 31.245 52.375 31.535 52.665 ;
      RECT 36.175 52.375 36.465 52.665 ;
      RECT 41.105 52.375 41.395 52.665 ;
      RECT 46.035 52.375 46.325 52.665 ;
      RECT 50.965 52.375 51.255 52.665 ;
      RECT 10.975 52.975 11.265 53.265 ;
      RECT 25.765 52.975 26.055 53.265 ;
      RECT 30.695 52.975 30.985 53.265 ;
      RECT 45.485 52.975 45.775 53.265 ;
      RECT 50.415 52.975 50.705 53.265 ;
      RECT 15.905 53.575 16.195 53.865 ;
      RECT 20.835 53.575 21.125 53.865 ;
      RECT 35.625 53.575 35.915 53.865 ;
      RECT 40.555 53.575 40.845 53.865 ;
      RECT 55.345 53.575 55.635 53.865 ;
      RECT 92.445 54.085 92.735 54.375 ;
      RECT 94.375 54.085 94.665 54.375 ;
      RECT 96.305 54.085 96.595 54.375 ;
      RECT 98.235 54.085 98.525 54.375 ;
      RECT 100.165 54.085 100.455 54.375 ;
      RECT 102.095 54.085 102.385 54.375 ;
      RECT 104.025 54.085 104.315 54.375 ;
      RECT 105.955 54.085 106.245 54.375 ;
      RECT 13.715 54.175 14.005 54.465 ;
      RECT 23.575 54.175 23.865 54.465 ;
      RECT 33.435 54.175 33.725 54.465 ;
      RECT 43.295 54.175 43.585 54.465 ;
      RECT 53.155 54.175 53.445 54.465 ;
      RECT 13.780 54.465 13.940 55.360 ;
      RECT 23.640 54.465 23.800 55.360 ;
      RECT 33.500 54.465 33.660 55.360 ;
      RECT 43.360 54.465 43.520 55.360 ;
      RECT 53.220 54.465 53.380 55.360 ;
      RECT 93.825 54.685 94.115 54.975 ;
      RECT 107.335 54.685 107.625 54.975 ;
      RECT 8.785 54.775 9.075 55.065 ;
      RECT 18.645 54.775 18.935 55.065 ;
      RECT 28.505 54.775 28.795 55.065 ;
      RECT 38.365 54.775 38.655 55.065 ;
      RECT 48.225 54.775 48.515 55.065 ;
      RECT 8.850 55.065 9.010 55.360 ;
      RECT 18.710 55.065 18.870 55.360 ;
      RECT 28.570 55.065 28.730 55.360 ;
      RECT 38.430 55.065 38.590 55.360 ;
      RECT 48.290 55.065 48.450 55.360 ;
      RECT 95.755 55.285 96.045 55.575 ;
      RECT 105.405 55.285 105.695 55.575 ;
      RECT 0.130 55.360 6.270 55.620 ;
      RECT 8.800 55.360 9.060 55.620 ;
      RECT 13.730 55.360 13.990 55.620 ;
      RECT 18.660 55.360 18.920 55.620 ;
      RECT 23.590 55.360 23.850 55.620 ;
      RECT 28.520 55.360 28.780 55.620 ;
      RECT 33.450 55.360 33.710 55.620 ;
      RECT 38.380 55.360 38.640 55.620 ;
      RECT 43.310 55.360 43.570 55.620 ;
      RECT 48.240 55.360 48.500 55.620 ;
      RECT 53.170 55.360 53.430 55.620 ;
      RECT 55.960 55.360 64.500 55.620 ;
      RECT 0.130 55.620 0.430 59.200 ;
      RECT 1.730 55.620 1.890 56.320 ;
      RECT 6.110 55.620 6.270 56.320 ;
      RECT 55.960 55.620 56.120 56.320 ;
      RECT 60.340 55.620 60.500 56.320 ;
      RECT 64.200 55.620 64.500 59.200 ;
      RECT 6.660 55.820 6.820 56.775 ;
      RECT 11.040 55.820 11.200 57.375 ;
      RECT 11.590 55.820 11.750 56.775 ;
      RECT 15.970 55.820 16.130 57.975 ;
      RECT 16.520 55.820 16.680 56.775 ;
      RECT 20.900 55.820 21.060 57.975 ;
      RECT 21.450 55.820 21.610 56.775 ;
      RECT 25.830 55.820 25.990 57.375 ;
      RECT 26.380 55.820 26.540 56.775 ;
      RECT 30.760 55.820 30.920 57.375 ;
      RECT 31.310 55.820 31.470 56.775 ;
      RECT 35.690 55.820 35.850 57.975 ;
      RECT 36.240 55.820 36.400 56.775 ;
      RECT 40.620 55.820 40.780 57.975 ;
      RECT 41.170 55.820 41.330 56.775 ;
      RECT 45.550 55.820 45.710 57.375 ;
      RECT 46.100 55.820 46.260 56.775 ;
      RECT 50.480 55.820 50.640 57.375 ;
      RECT 51.030 55.820 51.190 56.775 ;
      RECT 55.410 55.820 55.570 57.975 ;
      RECT 97.685 55.885 97.975 56.175 ;
      RECT 103.475 55.885 103.765 56.175 ;
      RECT 69.935 56.085 70.225 56.375 ;
      RECT 71.365 56.085 71.655 56.375 ;
      RECT 72.795 56.085 73.085 56.375 ;
      RECT 74.225 56.085 74.515 56.375 ;
      RECT 99.615 56.485 99.905 56.775 ;
      RECT 101.545 56.485 101.835 56.775 ;
      RECT 70.815 56.685 71.105 56.975 ;
      RECT 75.105 56.685 75.395 56.975 ;
      RECT 6.595 56.775 6.885 57.065 ;
      RECT 11.525 56.775 11.815 57.065 ;
      RECT 16.455 56.775 16.745 57.065 ;
      RECT 21.385 56.775 21.675 57.065 ;
      RECT 26.315 56.775 26.605 57.065 ;
      RECT 31.245 56.775 31.535 57.065 ;
      RECT 36.175 56.775 36.465 57.065 ;
      RECT 41.105 56.775 41.395 57.065 ;
      RECT 46.035 56.775 46.325 57.065 ;
      RECT 50.965 56.775 51.255 57.065 ;
      RECT 96.995 57.085 97.285 57.375 ;
      RECT 98.925 57.085 99.215 57.375 ;
      RECT 100.855 57.085 101.145 57.375 ;
      RECT 102.785 57.085 103.075 57.375 ;
      RECT 72.245 57.285 72.535 57.575 ;
      RECT 73.675 57.285 73.965 57.575 ;
      RECT 10.975 57.375 11.265 57.665 ;
      RECT 25.765 57.375 26.055 57.665 ;
      RECT 30.695 57.375 30.985 57.665 ;
      RECT 45.485 57.375 45.775 57.665 ;
      RECT 50.415 57.375 50.705 57.665 ;
      RECT 97.060 57.375 97.220 58.270 ;
      RECT 98.990 57.375 99.150 58.270 ;
      RECT 100.920 57.375 101.080 58.270 ;
      RECT 102.850 57.375 103.010 58.270 ;
      RECT 93.135 57.685 93.425 57.975 ;
      RECT 95.065 57.685 95.355 57.975 ;
      RECT 104.715 57.685 105.005 57.975 ;
      RECT 106.645 57.685 106.935 57.975 ;
      RECT 71.805 57.885 72.095 58.175 ;
      RECT 73.235 57.885 73.525 58.175 ;
      RECT 15.905 57.975 16.195 58.265 ;
      RECT 20.835 57.975 21.125 58.265 ;
      RECT 35.625 57.975 35.915 58.265 ;
      RECT 40.555 57.975 40.845 58.265 ;
      RECT 55.345 57.975 55.635 58.265 ;
      RECT 93.200 57.975 93.360 58.270 ;
      RECT 95.130 57.975 95.290 58.270 ;
      RECT 104.780 57.975 104.940 58.270 ;
      RECT 106.710 57.975 106.870 58.270 ;
      RECT 71.870 58.175 72.030 59.070 ;
      RECT 73.300 58.175 73.460 59.070 ;
      RECT 88.980 58.270 92.120 58.530 ;
      RECT 93.150 58.270 93.410 58.530 ;
      RECT 95.080 58.270 95.340 58.530 ;
      RECT 97.010 58.270 97.270 58.530 ;
      RECT 98.940 58.270 99.200 58.530 ;
      RECT 100.870 58.270 101.130 58.530 ;
      RECT 102.800 58.270 103.060 58.530 ;
      RECT 104.730 58.270 104.990 58.530 ;
      RECT 106.660 58.270 106.920 58.530 ;
      RECT 107.950 58.270 114.690 58.530 ;
      RECT 70.375 58.485 70.665 58.775 ;
      RECT 74.665 58.485 74.955 58.775 ;
      RECT 88.980 58.530 89.280 64.810 ;
      RECT 90.580 58.530 90.740 60.730 ;
      RECT 91.960 58.530 92.120 60.730 ;
      RECT 107.950 58.530 108.110 60.730 ;
      RECT 109.330 58.530 109.490 60.730 ;
      RECT 114.390 58.530 114.690 64.810 ;
      RECT 92.510 58.730 92.670 61.185 ;
      RECT 93.890 58.730 94.050 61.785 ;
      RECT 94.440 58.730 94.600 61.185 ;
      RECT 95.820 58.730 95.980 62.385 ;
      RECT 96.370 58.730 96.530 61.185 ;
      RECT 97.750 58.730 97.910 62.985 ;
      RECT 98.300 58.730 98.460 61.185 ;
      RECT 99.680 58.730 99.840 63.585 ;
      RECT 100.230 58.730 100.390 61.185 ;
      RECT 101.610 58.730 101.770 63.585 ;
      RECT 102.160 58.730 102.320 61.185 ;
      RECT 103.540 58.730 103.700 62.985 ;
      RECT 104.090 58.730 104.250 61.185 ;
      RECT 105.470 58.730 105.630 62.385 ;
      RECT 106.020 58.730 106.180 61.185 ;
      RECT 107.400 58.730 107.560 61.785 ;
      RECT 70.440 58.775 70.600 59.070 ;
      RECT 74.730 58.775 74.890 59.070 ;
      RECT 66.970 59.070 69.610 59.330 ;
      RECT 70.390 59.070 70.650 59.330 ;
      RECT 71.820 59.070 72.080 59.330 ;
      RECT 73.250 59.070 73.510 59.330 ;
      RECT 74.680 59.070 74.940 59.330 ;
      RECT 75.720 59.070 86.300 59.330 ;
      RECT 0.130 59.200 64.500 59.500 ;
      RECT 66.970 59.330 67.270 66.370 ;
      RECT 68.570 59.330 68.730 63.530 ;
      RECT 69.450 59.330 69.610 63.530 ;
      RECT 75.720 59.330 75.880 63.530 ;
      RECT 76.600 59.330 76.760 63.530 ;
      RECT 86.000 59.330 86.300 66.370 ;
      RECT 70.000 59.530 70.160 63.985 ;
      RECT 70.880 59.530 71.040 64.585 ;
      RECT 71.430 59.530 71.590 63.985 ;
      RECT 72.310 59.530 72.470 65.185 ;
      RECT 72.860 59.530 73.020 63.985 ;
      RECT 73.740 59.530 73.900 65.185 ;
      RECT 74.290 59.530 74.450 63.985 ;
      RECT 75.170 59.530 75.330 64.585 ;
      RECT 92.445 61.185 92.735 61.475 ;
      RECT 94.375 61.185 94.665 61.475 ;
      RECT 96.305 61.185 96.595 61.475 ;
      RECT 98.235 61.185 98.525 61.475 ;
      RECT 100.165 61.185 100.455 61.475 ;
      RECT 102.095 61.185 102.385 61.475 ;
      RECT 104.025 61.185 104.315 61.475 ;
      RECT 105.955 61.185 106.245 61.475 ;
      RECT 93.825 61.785 94.115 62.075 ;
      RECT 107.335 61.785 107.625 62.075 ;
      RECT 95.755 62.385 96.045 62.675 ;
      RECT 105.405 62.385 105.695 62.675 ;
      RECT 97.685 62.985 97.975 63.275 ;
      RECT 103.475 62.985 103.765 63.275 ;
      RECT 99.615 63.585 99.905 63.875 ;
      RECT 101.545 63.585 101.835 63.875 ;
      RECT 69.935 63.985 70.225 64.275 ;
      RECT 71.365 63.985 71.655 64.275 ;
      RECT 72.795 63.985 73.085 64.275 ;
      RECT 74.225 63.985 74.515 64.275 ;
      RECT 70.815 64.585 71.105 64.875 ;
      RECT 75.105 64.585 75.395 64.875 ;
      RECT 88.980 64.810 114.690 65.110 ;
      RECT 72.245 65.185 72.535 65.475 ;
      RECT 73.675 65.185 73.965 65.475 ;
      RECT 72.625 65.785 72.915 66.075 ;
      RECT 75.555 65.785 75.845 66.075 ;
      RECT 72.690 66.075 72.850 66.370 ;
      RECT 75.620 66.075 75.780 66.370 ;
      RECT 66.970 66.370 71.110 66.630 ;
      RECT 72.640 66.370 72.900 66.630 ;
      RECT 75.570 66.370 75.830 66.630 ;
      RECT 77.360 66.370 86.300 66.630 ;
      RECT 66.970 66.630 67.270 71.070 ;
      RECT 68.570 66.630 68.730 68.830 ;
      RECT 70.950 66.630 71.110 68.830 ;
      RECT 77.360 66.630 77.520 68.830 ;
      RECT 79.740 66.630 79.900 68.830 ;
      RECT 86.000 66.630 86.300 71.070 ;
      RECT 71.500 66.830 71.660 69.285 ;
      RECT 73.880 66.830 74.040 69.885 ;
      RECT 74.430 66.830 74.590 69.285 ;
      RECT 76.810 66.830 76.970 69.885 ;
      RECT 71.435 69.285 71.725 69.575 ;
      RECT 74.365 69.285 74.655 69.575 ;
      RECT 73.815 69.885 74.105 70.175 ;
      RECT 76.745 69.885 77.035 70.175 ;
      RECT 72.625 70.485 72.915 70.775 ;
      RECT 75.555 70.485 75.845 70.775 ;
      RECT 72.690 70.775 72.850 71.070 ;
      RECT 75.620 70.775 75.780 71.070 ;
      RECT 66.970 71.070 71.110 71.330 ;
      RECT 72.640 71.070 72.900 71.330 ;
      RECT 75.570 71.070 75.830 71.330 ;
      RECT 77.360 71.070 86.300 71.330 ;
      RECT 66.970 71.330 67.270 75.810 ;
      RECT 68.570 71.330 68.730 73.530 ;
      RECT 70.950 71.330 71.110 73.530 ;
      RECT 77.360 71.330 77.520 73.530 ;
      RECT 79.740 71.330 79.900 73.530 ;
      RECT 86.000 71.330 86.300 75.810 ;
      RECT 71.500 71.530 71.660 73.985 ;
      RECT 73.880 71.530 74.040 74.585 ;
      RECT 74.430 71.530 74.590 73.985 ;
      RECT 76.810 71.530 76.970 74.585 ;
      RECT 71.435 73.985 71.725 74.275 ;
      RECT 74.365 73.985 74.655 74.275 ;
      RECT 73.815 74.585 74.105 74.875 ;
      RECT 76.745 74.585 77.035 74.875 ;
      RECT 66.970 75.810 86.300 76.110 ;
    LAYER Metal2 ;
      RECT 44.670 0.080 45.070 0.480 ;
      RECT 72.190 0.080 72.590 0.480 ;
      RECT 93.780 0.080 94.180 0.480 ;
      RECT 124.390 0.080 124.790 0.480 ;
      RECT 23.610 0.290 24.010 0.690 ;
      RECT 107.850 0.290 108.250 0.690 ;
      RECT 37.580 1.360 48.020 1.660 ;
      RECT 70.590 1.360 72.540 1.660 ;
      RECT 83.620 1.360 94.730 1.660 ;
      RECT 123.090 1.360 126.540 1.660 ;
      RECT 10.110 1.570 25.760 1.870 ;
      RECT 106.490 1.570 112.400 1.870 ;
      RECT 36.200 1.960 46.220 2.260 ;
      RECT 53.490 1.960 73.140 2.260 ;
      RECT 81.240 1.960 94.130 2.260 ;
      RECT 120.160 1.960 125.940 2.260 ;
      RECT 7.180 2.170 24.560 2.470 ;
      RECT 100.110 2.170 108.200 2.470 ;
      RECT 33.720 2.560 45.620 2.860 ;
      RECT 117.780 2.560 124.740 2.860 ;
      RECT 4.250 2.770 26.360 3.070 ;
      RECT 32.340 3.160 45.020 3.460 ;
      RECT 1.870 3.370 23.960 3.670 ;
      RECT 103.300 4.170 110.600 4.470 ;
      RECT 106.550 4.770 111.800 5.070 ;
      RECT 118.970 5.060 125.940 5.360 ;
      RECT 100.110 5.370 108.200 5.670 ;
      RECT 82.430 5.460 93.530 5.760 ;
      RECT 118.660 5.660 127.140 5.960 ;
      RECT 83.620 6.060 94.730 6.360 ;
      RECT 117.780 6.260 124.740 6.560 ;
      RECT 81.240 6.660 94.130 6.960 ;
      RECT 3.060 6.870 26.360 7.170 ;
      RECT 103.330 7.170 110.600 7.470 ;
      RECT 22.310 7.470 26.960 7.770 ;
      RECT 102.420 7.770 111.200 8.070 ;
      RECT 1.870 8.070 23.960 8.370 ;
      RECT 118.220 8.260 126.540 8.560 ;
      RECT 100.990 8.370 110.600 8.670 ;
      RECT 33.030 8.660 45.620 8.960 ;
      RECT 118.290 8.860 125.340 9.160 ;
      RECT 100.110 8.970 112.400 9.270 ;
      RECT 41.990 9.260 45.620 9.560 ;
      RECT 117.780 9.460 124.740 9.760 ;
      RECT 41.440 9.860 46.820 10.160 ;
      RECT 12.090 9.870 26.960 10.170 ;
      RECT 82.430 10.160 93.530 10.460 ;
      RECT 40.060 10.460 45.020 10.760 ;
      RECT 22.310 10.470 25.160 10.770 ;
      RECT 83.550 10.760 92.930 11.060 ;
      RECT 33.720 11.060 48.020 11.360 ;
      RECT 1.870 11.070 26.960 11.370 ;
      RECT 81.620 11.360 92.330 11.660 ;
      RECT 118.035 11.460 127.140 11.760 ;
      RECT 100.550 11.470 109.400 11.770 ;
      RECT 32.340 11.660 46.220 11.960 ;
      RECT 80.240 11.960 94.730 12.260 ;
      RECT 101.980 12.070 108.800 12.370 ;
      RECT 100.620 12.670 110.000 12.970 ;
      RECT 12.090 12.870 25.760 13.170 ;
      RECT 100.110 13.270 108.200 13.570 ;
      RECT 100.365 15.770 111.800 16.070 ;
      RECT 33.030 17.160 45.620 17.460 ;
      RECT 80.930 17.460 91.130 17.760 ;
      RECT 42.680 17.760 46.820 18.060 ;
      RECT 82.860 18.060 91.730 18.360 ;
      RECT 34.720 18.360 47.420 18.660 ;
      RECT 83.550 18.660 92.330 18.960 ;
      RECT 32.340 18.960 45.020 19.260 ;
      RECT 81.620 19.260 92.930 19.560 ;
      RECT 80.240 19.860 94.730 20.160 ;
      RECT 33.530 22.460 47.420 22.760 ;
      RECT 80.930 25.360 91.730 25.660 ;
      RECT 82.860 25.960 91.130 26.260 ;
      RECT 13.710 49.770 61.920 50.070 ;
      RECT 71.800 49.980 81.320 50.280 ;
      RECT 95.060 49.980 111.510 50.280 ;
      RECT 8.780 50.370 62.520 50.670 ;
      RECT 70.370 50.580 81.920 50.880 ;
      RECT 93.130 50.580 110.910 50.880 ;
      RECT 6.590 52.370 63.120 52.670 ;
      RECT 10.970 52.970 61.920 53.270 ;
      RECT 15.900 53.570 62.520 53.870 ;
      RECT 92.440 54.080 113.310 54.380 ;
      RECT 13.710 54.170 62.520 54.470 ;
      RECT 93.820 54.680 112.110 54.980 ;
      RECT 8.780 54.770 61.920 55.070 ;
      RECT 95.750 55.280 111.510 55.580 ;
      RECT 97.680 55.880 112.710 56.180 ;
      RECT 69.930 56.080 84.920 56.380 ;
      RECT 99.610 56.480 110.910 56.780 ;
      RECT 70.810 56.680 83.120 56.980 ;
      RECT 6.590 56.770 63.120 57.070 ;
      RECT 96.990 57.080 111.510 57.380 ;
      RECT 72.240 57.280 82.520 57.580 ;
      RECT 10.970 57.370 62.520 57.670 ;
      RECT 93.130 57.680 110.910 57.980 ;
      RECT 71.800 57.880 81.920 58.180 ;
      RECT 15.900 57.970 61.920 58.270 ;
      RECT 70.370 58.480 81.320 58.780 ;
      RECT 62.770 59.150 63.170 59.550 ;
      RECT 92.440 61.180 113.310 61.480 ;
      RECT 93.820 61.780 110.910 62.080 ;
      RECT 95.750 62.380 112.110 62.680 ;
      RECT 97.680 62.980 111.510 63.280 ;
      RECT 99.610 63.580 112.710 63.880 ;
      RECT 69.930 63.980 84.920 64.280 ;
      RECT 70.810 64.580 82.520 64.880 ;
      RECT 112.960 64.760 113.360 65.160 ;
      RECT 72.240 65.180 83.120 65.480 ;
      RECT 72.620 65.780 83.720 66.080 ;
      RECT 71.430 69.280 84.320 69.580 ;
      RECT 73.810 69.880 84.920 70.180 ;
      RECT 72.620 70.480 83.720 70.780 ;
      RECT 71.430 73.980 84.320 74.280 ;
      RECT 73.810 74.580 84.920 74.880 ;
      RECT 83.970 75.760 84.370 76.160 ;
    LAYER Metal3 ;
      RECT 44.720 0.130 45.020 32.510 ;
      RECT 72.240 0.130 72.540 39.610 ;
      RECT 93.830 0.130 94.130 39.610 ;
      RECT 124.440 0.130 124.740 39.610 ;
      RECT 23.660 0.340 23.960 38.410 ;
      RECT 107.900 0.340 108.200 38.410 ;
      RECT 47.720 1.360 48.020 42.610 ;
      RECT 94.430 1.360 94.730 26.560 ;
      RECT 126.240 1.360 126.540 23.740 ;
      RECT 25.460 1.570 25.760 30.710 ;
      RECT 112.100 1.570 112.400 16.370 ;
      RECT 45.920 1.960 46.220 35.510 ;
      RECT 72.840 1.960 73.140 35.510 ;
      RECT 125.640 1.960 125.940 22.540 ;
      RECT 24.260 2.170 24.560 33.110 ;
      RECT 45.320 2.560 45.620 33.110 ;
      RECT 26.060 2.770 26.360 31.910 ;
      RECT 110.300 4.170 110.600 22.540 ;
      RECT 111.500 4.770 111.800 24.940 ;
      RECT 93.230 5.460 93.530 41.410 ;
      RECT 126.840 5.660 127.140 24.940 ;
      RECT 26.660 7.470 26.960 13.470 ;
      RECT 110.900 7.770 111.200 23.740 ;
      RECT 125.040 8.860 125.340 40.210 ;
      RECT 46.520 9.860 46.820 34.310 ;
      RECT 24.860 10.470 25.160 34.310 ;
      RECT 92.630 10.760 92.930 45.010 ;
      RECT 92.030 11.360 92.330 43.810 ;
      RECT 109.100 11.470 109.400 46.210 ;
      RECT 108.500 12.070 108.800 47.410 ;
      RECT 109.700 12.670 110.000 21.340 ;
      RECT 90.830 17.460 91.130 37.810 ;
      RECT 91.430 18.060 91.730 39.010 ;
      RECT 47.120 18.360 47.420 41.410 ;
      RECT 81.020 37.510 81.320 58.780 ;
      RECT 84.020 38.110 84.320 76.110 ;
      RECT 113.010 38.110 113.310 65.110 ;
      RECT 81.620 38.710 81.920 58.180 ;
      RECT 62.820 39.310 63.120 59.500 ;
      RECT 83.420 42.310 83.720 70.780 ;
      RECT 110.610 43.510 110.910 62.080 ;
      RECT 111.210 44.710 111.510 63.280 ;
      RECT 61.620 45.910 61.920 58.270 ;
      RECT 82.820 45.910 83.120 65.480 ;
      RECT 111.810 45.910 112.110 62.680 ;
      RECT 62.220 47.110 62.520 57.670 ;
      RECT 82.220 47.110 82.520 64.880 ;
      RECT 112.410 47.110 112.710 63.880 ;
      RECT 84.620 49.680 84.920 74.880 ;
    LAYER Metal4 ;
      RECT 109.100 18.640 111.100 18.940 ;
      RECT 107.900 19.240 109.900 19.540 ;
      RECT 108.500 19.840 110.500 20.140 ;
      RECT 124.440 20.440 126.440 20.740 ;
      RECT 109.700 21.040 125.340 21.340 ;
      RECT 110.300 22.240 125.940 22.540 ;
      RECT 110.900 23.440 126.540 23.740 ;
      RECT 111.500 24.640 127.140 24.940 ;
      RECT 25.460 30.410 47.420 30.710 ;
      RECT 23.660 31.010 25.660 31.310 ;
      RECT 26.060 31.610 48.020 31.910 ;
      RECT 44.720 32.210 72.540 32.510 ;
      RECT 24.260 32.810 45.620 33.110 ;
      RECT 24.860 34.010 46.820 34.310 ;
      RECT 45.920 35.210 73.140 35.510 ;
      RECT 83.020 37.510 91.130 37.810 ;
      RECT 25.660 38.110 113.310 38.410 ;
      RECT 83.620 38.710 91.730 39.010 ;
      RECT 64.820 39.310 124.740 39.610 ;
      RECT 47.120 41.110 93.530 41.410 ;
      RECT 47.720 42.310 83.720 42.610 ;
      RECT 92.030 43.510 110.910 43.810 ;
      RECT 92.630 44.710 111.510 45.010 ;
      RECT 61.620 45.910 112.110 46.210 ;
      RECT 62.220 47.110 112.710 47.410 ;
  END
END comparator

END LIBRARY
