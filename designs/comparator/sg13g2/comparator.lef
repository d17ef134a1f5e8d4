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
  SIZE 128.650 BY 80.050 ;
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
      RECT 30.810 0.430 31.110 26.090 ;
      RECT 49.100 0.430 49.400 26.090 ;
      RECT 51.660 0.430 51.960 28.980 ;
      RECT 74.220 0.430 74.520 28.980 ;
      RECT 76.780 0.430 77.080 4.910 ;
      RECT 95.810 0.430 96.110 4.910 ;
      RECT 116.250 0.430 116.550 12.690 ;
      RECT 128.220 0.430 128.520 12.690 ;
      RECT 0.340 0.640 0.640 15.300 ;
      RECT 28.040 0.640 28.340 15.300 ;
      RECT 98.580 0.640 98.880 18.800 ;
      RECT 113.480 0.640 113.780 18.800 ;
      RECT 37.585 1.365 37.875 1.655 ;
      RECT 39.515 1.365 39.805 1.655 ;
      RECT 41.445 1.365 41.735 1.655 ;
      RECT 43.375 1.365 43.665 1.655 ;
      RECT 70.510 1.365 70.970 3.310 ;
      RECT 81.245 1.365 81.535 1.655 ;
      RECT 84.175 1.365 84.465 1.655 ;
      RECT 123.095 1.365 123.385 1.655 ;
      RECT 10.115 1.575 10.405 1.865 ;
      RECT 13.045 1.575 13.335 1.865 ;
      RECT 100.115 1.575 100.405 1.865 ;
      RECT 37.650 1.655 37.810 8.510 ;
      RECT 39.580 1.655 39.740 8.510 ;
      RECT 41.510 1.655 41.670 8.510 ;
      RECT 43.440 1.655 43.600 8.510 ;
      RECT 81.310 1.655 81.470 4.710 ;
      RECT 84.240 1.655 84.400 4.710 ;
      RECT 123.160 1.655 123.320 4.310 ;
      RECT 10.180 1.865 10.340 6.720 ;
      RECT 13.110 1.865 13.270 6.720 ;
      RECT 100.180 1.865 100.340 3.420 ;
      RECT 53.410 1.965 53.870 3.310 ;
      RECT 83.625 1.965 83.915 2.255 ;
      RECT 86.555 1.965 86.845 2.255 ;
      RECT 117.785 1.965 118.075 2.255 ;
      RECT 120.715 1.965 121.005 2.255 ;
      RECT 106.495 2.175 106.785 2.465 ;
      RECT 83.690 2.255 83.850 4.710 ;
      RECT 86.620 2.255 86.780 4.710 ;
      RECT 117.850 2.255 118.010 4.310 ;
      RECT 120.780 2.255 120.940 4.310 ;
      RECT 106.560 2.465 106.720 3.420 ;
      RECT 36.205 2.565 36.495 2.855 ;
      RECT 38.135 2.565 38.425 2.855 ;
      RECT 40.065 2.565 40.355 2.855 ;
      RECT 41.995 2.565 42.285 2.855 ;
      RECT 120.165 2.565 120.455 2.855 ;
      RECT 78.380 2.710 78.540 4.910 ;
      RECT 80.760 2.710 80.920 4.910 ;
      RECT 87.170 2.710 87.330 4.910 ;
      RECT 89.550 2.710 89.710 4.910 ;
      RECT 7.185 2.775 7.475 3.065 ;
      RECT 36.270 2.855 36.430 8.510 ;
      RECT 38.200 2.855 38.360 8.510 ;
      RECT 40.130 2.855 40.290 8.510 ;
      RECT 42.060 2.855 42.220 8.510 ;
      RECT 120.230 2.855 120.390 4.310 ;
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
      RECT 103.320 3.620 103.580 3.880 ;
      RECT 1.940 3.665 2.100 6.720 ;
      RECT 4.870 3.665 5.030 6.720 ;
      RECT 7.800 3.665 7.960 6.720 ;
      RECT 10.730 3.665 10.890 6.720 ;
      RECT 33.725 3.765 34.015 4.055 ;
      RECT 35.655 3.765 35.945 4.055 ;
      RECT 103.370 3.880 103.530 4.175 ;
      RECT 4.255 3.975 4.545 4.265 ;
      RECT 33.790 4.055 33.950 8.510 ;
      RECT 35.720 4.055 35.880 8.510 ;
      RECT 103.305 4.175 103.595 4.465 ;
      RECT 4.320 4.265 4.480 6.720 ;
      RECT 118.990 4.510 119.250 4.770 ;
      RECT 121.920 4.510 122.180 4.770 ;
      RECT 119.040 4.770 119.200 5.065 ;
      RECT 121.970 4.770 122.130 5.065 ;
      RECT 100.115 4.775 100.405 5.065 ;
      RECT 76.780 4.910 80.920 5.170 ;
      RECT 82.450 4.910 82.710 5.170 ;
      RECT 85.380 4.910 85.640 5.170 ;
      RECT 87.170 4.910 96.110 5.170 ;
      RECT 100.180 5.065 100.340 6.400 ;
      RECT 118.975 5.065 119.265 5.355 ;
      RECT 121.905 5.065 122.195 5.355 ;
      RECT 76.780 5.170 77.080 9.610 ;
      RECT 82.500 5.170 82.660 5.465 ;
      RECT 85.430 5.170 85.590 5.465 ;
      RECT 95.810 5.170 96.110 9.610 ;
      RECT 106.555 5.375 106.845 5.665 ;
      RECT 82.435 5.465 82.725 5.755 ;
      RECT 85.365 5.465 85.655 5.755 ;
      RECT 106.620 5.665 106.780 6.400 ;
      RECT 117.785 5.665 118.075 5.955 ;
      RECT 117.850 5.955 118.010 7.510 ;
      RECT 81.245 6.065 81.535 6.355 ;
      RECT 84.175 6.065 84.465 6.355 ;
      RECT 118.665 6.265 118.955 6.555 ;
      RECT 81.310 6.355 81.470 9.410 ;
      RECT 84.240 6.355 84.400 9.410 ;
      RECT 118.730 6.555 118.890 7.510 ;
      RECT 103.350 6.620 103.610 6.880 ;
      RECT 83.625 6.665 83.915 6.955 ;
      RECT 86.555 6.665 86.845 6.955 ;
      RECT 103.400 6.880 103.560 7.175 ;
      RECT 3.080 6.920 3.340 7.180 ;
      RECT 6.010 6.920 6.270 7.180 ;
      RECT 8.940 6.920 9.200 7.180 ;
      RECT 11.870 6.920 12.130 7.180 ;
      RECT 83.690 6.955 83.850 9.410 ;
      RECT 86.620 6.955 86.780 9.410 ;
      RECT 103.335 7.175 103.625 7.465 ;
      RECT 3.130 7.180 3.290 7.475 ;
      RECT 6.060 7.180 6.220 7.475 ;
      RECT 8.990 7.180 9.150 7.475 ;
      RECT 11.920 7.180 12.080 7.475 ;
      RECT 78.380 7.410 78.540 9.610 ;
      RECT 80.760 7.410 80.920 9.610 ;
      RECT 87.170 7.410 87.330 9.610 ;
      RECT 89.550 7.410 89.710 9.610 ;
      RECT 3.065 7.475 3.355 7.765 ;
      RECT 5.995 7.475 6.285 7.765 ;
      RECT 8.925 7.475 9.215 7.765 ;
      RECT 11.855 7.475 12.145 7.765 ;
      RECT 118.240 7.710 118.500 7.970 ;
      RECT 102.425 7.775 102.715 8.065 ;
      RECT 118.290 7.970 118.450 8.265 ;
      RECT 102.490 8.065 102.650 11.920 ;
      RECT 1.875 8.075 2.165 8.365 ;
      RECT 118.225 8.265 118.515 8.555 ;
      RECT 1.940 8.365 2.100 9.700 ;
      RECT 22.315 8.675 22.605 8.965 ;
      RECT 33.050 8.710 33.310 8.970 ;
      RECT 34.980 8.710 35.240 8.970 ;
      RECT 36.910 8.710 37.170 8.970 ;
      RECT 38.840 8.710 39.100 8.970 ;
      RECT 40.770 8.710 41.030 8.970 ;
      RECT 42.700 8.710 42.960 8.970 ;
      RECT 117.785 8.865 118.075 9.155 ;
      RECT 22.380 8.965 22.540 9.700 ;
      RECT 33.100 8.970 33.260 9.265 ;
      RECT 35.030 8.970 35.190 9.265 ;
      RECT 36.960 8.970 37.120 9.265 ;
      RECT 38.890 8.970 39.050 9.265 ;
      RECT 40.820 8.970 40.980 9.265 ;
      RECT 42.750 8.970 42.910 9.265 ;
      RECT 100.995 8.975 101.285 9.265 ;
      RECT 117.850 9.155 118.010 10.710 ;
      RECT 33.035 9.265 33.325 9.555 ;
      RECT 34.965 9.265 35.255 9.555 ;
      RECT 36.895 9.265 37.185 9.555 ;
      RECT 38.825 9.265 39.115 9.555 ;
      RECT 40.755 9.265 41.045 9.555 ;
      RECT 42.685 9.265 42.975 9.555 ;
      RECT 101.060 9.265 101.220 11.920 ;
      RECT 118.295 9.465 118.585 9.755 ;
      RECT 76.780 9.610 80.920 9.870 ;
      RECT 82.450 9.610 82.710 9.870 ;
      RECT 85.380 9.610 85.640 9.870 ;
      RECT 87.170 9.610 96.110 9.870 ;
      RECT 118.360 9.755 118.520 10.710 ;
      RECT 41.995 9.865 42.285 10.155 ;
      RECT 76.780 9.870 77.080 18.110 ;
      RECT 82.500 9.870 82.660 10.165 ;
      RECT 85.430 9.870 85.590 10.165 ;
      RECT 95.810 9.870 96.110 18.110 ;
      RECT 12.110 9.920 12.370 10.180 ;
      RECT 42.060 10.155 42.220 16.710 ;
      RECT 82.435 10.165 82.725 10.455 ;
      RECT 85.365 10.165 85.655 10.455 ;
      RECT 100.115 10.175 100.405 10.465 ;
      RECT 101.545 10.175 101.835 10.465 ;
      RECT 12.160 10.180 12.320 10.475 ;
      RECT 100.180 10.465 100.340 11.920 ;
      RECT 101.610 10.465 101.770 11.920 ;
      RECT 12.095 10.475 12.385 10.765 ;
      RECT 83.555 10.765 83.845 11.055 ;
      RECT 85.485 10.765 85.775 11.055 ;
      RECT 118.055 10.910 118.315 11.170 ;
      RECT 83.620 11.055 83.780 17.910 ;
      RECT 85.550 11.055 85.710 17.910 ;
      RECT 41.445 11.065 41.735 11.355 ;
      RECT 22.315 11.075 22.605 11.365 ;
      RECT 118.105 11.170 118.265 11.465 ;
      RECT 41.510 11.355 41.670 18.210 ;
      RECT 22.380 11.365 22.540 13.300 ;
      RECT 118.040 11.465 118.330 11.755 ;
      RECT 81.625 11.965 81.915 12.255 ;
      RECT 87.415 11.965 87.705 12.255 ;
      RECT 100.570 12.120 100.830 12.380 ;
      RECT 102.000 12.120 102.260 12.380 ;
      RECT 81.690 12.255 81.850 17.910 ;
      RECT 87.480 12.255 87.640 17.910 ;
      RECT 33.725 12.265 34.015 12.555 ;
      RECT 35.655 12.265 35.945 12.555 ;
      RECT 37.585 12.265 37.875 12.555 ;
      RECT 39.515 12.265 39.805 12.555 ;
      RECT 43.375 12.265 43.665 12.555 ;
      RECT 1.875 12.275 2.165 12.565 ;
      RECT 100.620 12.380 100.780 12.675 ;
      RECT 102.050 12.380 102.210 13.875 ;
      RECT 33.790 12.555 33.950 18.210 ;
      RECT 35.720 12.555 35.880 18.210 ;
      RECT 37.650 12.555 37.810 18.210 ;
      RECT 39.580 12.555 39.740 18.210 ;
      RECT 43.440 12.555 43.600 16.710 ;
      RECT 1.940 12.565 2.100 13.300 ;
      RECT 100.555 12.675 100.845 12.965 ;
      RECT 116.250 12.690 128.520 12.990 ;
      RECT 40.065 12.865 40.355 13.155 ;
      RECT 40.130 13.155 40.290 18.210 ;
      RECT 80.245 13.165 80.535 13.455 ;
      RECT 82.175 13.165 82.465 13.455 ;
      RECT 84.105 13.165 84.395 13.455 ;
      RECT 86.035 13.165 86.325 13.455 ;
      RECT 80.310 13.455 80.470 17.910 ;
      RECT 82.240 13.455 82.400 17.910 ;
      RECT 84.170 13.455 84.330 17.910 ;
      RECT 86.100 13.455 86.260 17.910 ;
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
      RECT 101.985 13.875 102.275 14.165 ;
      RECT 78.380 13.910 78.540 18.110 ;
      RECT 79.760 13.910 79.920 18.110 ;
      RECT 88.030 13.910 88.190 18.110 ;
      RECT 89.410 13.910 89.570 18.110 ;
      RECT 12.095 14.075 12.385 14.365 ;
      RECT 100.115 14.475 100.405 14.765 ;
      RECT 100.180 14.765 100.340 16.820 ;
      RECT 100.625 15.075 100.915 15.365 ;
      RECT 0.340 15.300 28.340 15.600 ;
      RECT 100.690 15.365 100.850 16.820 ;
      RECT 42.700 16.910 42.960 17.170 ;
      RECT 100.385 17.020 100.645 17.280 ;
      RECT 42.750 17.170 42.910 20.165 ;
      RECT 100.435 17.280 100.595 17.575 ;
      RECT 100.370 17.575 100.660 17.865 ;
      RECT 76.780 18.110 79.920 18.370 ;
      RECT 80.950 18.110 81.210 18.370 ;
      RECT 82.880 18.110 83.140 18.370 ;
      RECT 84.810 18.110 85.070 18.370 ;
      RECT 86.740 18.110 87.000 18.370 ;
      RECT 88.030 18.110 96.110 18.370 ;
      RECT 76.780 18.370 77.080 27.810 ;
      RECT 81.000 18.370 81.160 18.665 ;
      RECT 82.930 18.370 83.090 19.865 ;
      RECT 84.860 18.370 85.020 19.865 ;
      RECT 86.790 18.370 86.950 18.665 ;
      RECT 95.810 18.370 96.110 27.810 ;
      RECT 33.050 18.410 33.310 18.670 ;
      RECT 34.980 18.410 35.240 18.670 ;
      RECT 36.910 18.410 37.170 18.670 ;
      RECT 38.840 18.410 39.100 18.670 ;
      RECT 40.770 18.410 41.030 18.670 ;
      RECT 80.935 18.665 81.225 18.955 ;
      RECT 86.725 18.665 87.015 18.955 ;
      RECT 33.100 18.670 33.260 18.965 ;
      RECT 35.030 18.670 35.190 18.965 ;
      RECT 36.960 18.670 37.120 18.965 ;
      RECT 38.890 18.670 39.050 18.965 ;
      RECT 40.820 18.670 40.980 18.965 ;
      RECT 98.580 18.800 113.780 19.100 ;
      RECT 33.035 18.965 33.325 19.255 ;
      RECT 34.965 18.965 35.255 19.255 ;
      RECT 36.895 18.965 37.185 19.255 ;
      RECT 38.825 18.965 39.115 19.255 ;
      RECT 40.755 18.965 41.045 19.255 ;
      RECT 82.865 19.865 83.155 20.155 ;
      RECT 84.795 19.865 85.085 20.155 ;
      RECT 42.685 20.165 42.975 20.455 ;
      RECT 83.555 20.465 83.845 20.755 ;
      RECT 85.485 20.465 85.775 20.755 ;
      RECT 83.620 20.755 83.780 27.610 ;
      RECT 85.550 20.755 85.710 27.610 ;
      RECT 32.345 20.765 32.635 21.055 ;
      RECT 32.410 21.055 32.570 24.110 ;
      RECT 34.725 21.365 35.015 21.655 ;
      RECT 34.790 21.655 34.950 24.110 ;
      RECT 81.625 21.665 81.915 21.955 ;
      RECT 87.415 21.665 87.705 21.955 ;
      RECT 81.690 21.955 81.850 27.610 ;
      RECT 87.480 21.955 87.640 27.610 ;
      RECT 80.245 22.865 80.535 23.155 ;
      RECT 82.175 22.865 82.465 23.155 ;
      RECT 84.105 22.865 84.395 23.155 ;
      RECT 86.035 22.865 86.325 23.155 ;
      RECT 80.310 23.155 80.470 27.610 ;
      RECT 82.240 23.155 82.400 27.610 ;
      RECT 84.170 23.155 84.330 27.610 ;
      RECT 86.100 23.155 86.260 27.610 ;
      RECT 78.380 23.610 78.540 27.810 ;
      RECT 79.760 23.610 79.920 27.810 ;
      RECT 88.030 23.610 88.190 27.810 ;
      RECT 89.410 23.610 89.570 27.810 ;
      RECT 33.550 24.310 33.810 24.570 ;
      RECT 33.600 24.570 33.760 24.865 ;
      RECT 33.535 24.865 33.825 25.155 ;
      RECT 30.810 26.090 49.400 26.390 ;
      RECT 53.410 27.570 55.770 27.870 ;
      RECT 57.210 27.570 59.570 27.870 ;
      RECT 61.010 27.570 63.370 27.870 ;
      RECT 64.810 27.570 67.170 27.870 ;
      RECT 68.610 27.570 70.970 27.870 ;
      RECT 76.780 27.810 79.920 28.070 ;
      RECT 80.950 27.810 81.210 28.070 ;
      RECT 82.880 27.810 83.140 28.070 ;
      RECT 84.810 27.810 85.070 28.070 ;
      RECT 86.740 27.810 87.000 28.070 ;
      RECT 88.030 27.810 96.110 28.070 ;
      RECT 76.780 28.070 77.080 30.790 ;
      RECT 81.000 28.070 81.160 28.365 ;
      RECT 82.930 28.070 83.090 29.565 ;
      RECT 84.860 28.070 85.020 29.565 ;
      RECT 86.790 28.070 86.950 28.365 ;
      RECT 95.810 28.070 96.110 30.790 ;
      RECT 80.935 28.365 81.225 28.655 ;
      RECT 86.725 28.365 87.015 28.655 ;
      RECT 51.660 28.980 74.520 29.280 ;
      RECT 82.865 29.565 83.155 29.855 ;
      RECT 84.795 29.565 85.085 29.855 ;
      RECT 76.780 30.790 96.110 31.090 ;
      RECT 0.130 48.540 64.500 48.840 ;
      RECT 66.970 48.750 86.300 49.050 ;
      RECT 88.980 48.750 114.690 49.050 ;
      RECT 0.130 48.840 0.430 51.560 ;
      RECT 64.200 48.840 64.500 51.560 ;
      RECT 66.970 49.050 67.270 51.770 ;
      RECT 86.000 49.050 86.300 51.770 ;
      RECT 88.980 49.050 89.280 51.770 ;
      RECT 114.390 49.050 114.690 51.770 ;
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
      RECT 13.780 50.065 13.940 51.560 ;
      RECT 23.640 50.065 23.800 51.560 ;
      RECT 33.500 50.065 33.660 51.560 ;
      RECT 43.360 50.065 43.520 51.560 ;
      RECT 53.220 50.065 53.380 51.560 ;
      RECT 71.870 50.275 72.030 51.770 ;
      RECT 73.300 50.275 73.460 51.770 ;
      RECT 95.130 50.275 95.290 51.770 ;
      RECT 97.060 50.275 97.220 51.770 ;
      RECT 102.850 50.275 103.010 51.770 ;
      RECT 104.780 50.275 104.940 51.770 ;
      RECT 8.785 50.975 9.075 51.265 ;
      RECT 18.645 50.975 18.935 51.265 ;
      RECT 28.505 50.975 28.795 51.265 ;
      RECT 38.365 50.975 38.655 51.265 ;
      RECT 48.225 50.975 48.515 51.265 ;
      RECT 70.375 51.185 70.665 51.475 ;
      RECT 74.665 51.185 74.955 51.475 ;
      RECT 93.135 51.185 93.425 51.475 ;
      RECT 98.925 51.185 99.215 51.475 ;
      RECT 100.855 51.185 101.145 51.475 ;
      RECT 106.645 51.185 106.935 51.475 ;
      RECT 8.850 51.265 9.010 51.560 ;
      RECT 18.710 51.265 18.870 51.560 ;
      RECT 28.570 51.265 28.730 51.560 ;
      RECT 38.430 51.265 38.590 51.560 ;
      RECT 48.290 51.265 48.450 51.560 ;
      RECT 70.440 51.475 70.600 51.770 ;
      RECT 74.730 51.475 74.890 51.770 ;
      RECT 93.200 51.475 93.360 51.770 ;
      RECT 98.990 51.475 99.150 51.770 ;
      RECT 100.920 51.475 101.080 51.770 ;
      RECT 106.710 51.475 106.870 51.770 ;
      RECT 0.130 51.560 6.270 51.820 ;
      RECT 8.800 51.560 9.060 51.820 ;
      RECT 13.730 51.560 13.990 51.820 ;
      RECT 18.660 51.560 18.920 51.820 ;
      RECT 23.590 51.560 23.850 51.820 ;
      RECT 28.520 51.560 28.780 51.820 ;
      RECT 33.450 51.560 33.710 51.820 ;
      RECT 38.380 51.560 38.640 51.820 ;
      RECT 43.310 51.560 43.570 51.820 ;
      RECT 48.240 51.560 48.500 51.820 ;
      RECT 53.170 51.560 53.430 51.820 ;
      RECT 55.960 51.560 64.500 51.820 ;
      RECT 66.970 51.770 69.610 52.030 ;
      RECT 70.390 51.770 70.650 52.030 ;
      RECT 71.820 51.770 72.080 52.030 ;
      RECT 73.250 51.770 73.510 52.030 ;
      RECT 74.680 51.770 74.940 52.030 ;
      RECT 75.720 51.770 86.300 52.030 ;
      RECT 88.980 51.770 92.120 52.030 ;
      RECT 93.150 51.770 93.410 52.030 ;
      RECT 95.080 51.770 95.340 52.030 ;
      RECT 97.010 51.770 97.270 52.030 ;
      RECT 98.940 51.770 99.200 52.030 ;
      RECT 100.870 51.770 101.130 52.030 ;
      RECT 102.800 51.770 103.060 52.030 ;
      RECT 104.730 51.770 104.990 52.030 ;
      RECT 106.660 51.770 106.920 52.030 ;
      RECT 107.950 51.770 114.690 52.030 ;
      RECT 0.130 51.820 0.430 56.560 ;
      RECT 1.730 51.820 1.890 52.520 ;
      RECT 6.110 51.820 6.270 52.520 ;
      RECT 55.960 51.820 56.120 52.520 ;
      RECT 60.340 51.820 60.500 52.520 ;
      RECT 64.200 51.820 64.500 56.560 ;
      RECT 6.660 52.020 6.820 53.575 ;
      RECT 11.040 52.020 11.200 52.975 ;
      RECT 11.590 52.020 11.750 53.575 ;
      RECT 15.970 52.020 16.130 54.175 ;
      RECT 16.520 52.020 16.680 53.575 ;
      RECT 20.900 52.020 21.060 54.175 ;
      RECT 21.450 52.020 21.610 53.575 ;
      RECT 25.830 52.020 25.990 52.975 ;
      RECT 26.380 52.020 26.540 53.575 ;
      RECT 30.760 52.020 30.920 52.975 ;
      RECT 31.310 52.020 31.470 53.575 ;
      RECT 35.690 52.020 35.850 54.175 ;
      RECT 36.240 52.020 36.400 53.575 ;
      RECT 40.620 52.020 40.780 54.175 ;
      RECT 41.170 52.020 41.330 53.575 ;
      RECT 45.550 52.020 45.710 52.975 ;
      RECT 46.100 52.020 46.260 53.575 ;
      RECT 50.480 52.020 50.640 52.975 ;
      RECT 51.030 52.020 51.190 53.575 ;
      RECT 55.410 52.020 55.570 54.175 ;
      RECT 66.970 52.030 67.270 61.470 ;
      RECT 68.570 52.030 68.730 56.230 ;
      RECT 69.450 52.030 69.610 56.230 ;
      RECT 75.720 52.030 75.880 56.230 ;
      RECT 76.600 52.030 76.760 56.230 ;
      RECT 86.000 52.030 86.300 61.470 ;
      RECT 88.980 52.030 89.280 60.670 ;
      RECT 90.580 52.030 90.740 54.230 ;
      RECT 91.960 52.030 92.120 54.230 ;
      RECT 107.950 52.030 108.110 54.230 ;
      RECT 109.330 52.030 109.490 54.230 ;
      RECT 114.390 52.030 114.690 60.670 ;
      RECT 70.000 52.230 70.160 56.685 ;
      RECT 70.880 52.230 71.040 57.885 ;
      RECT 71.430 52.230 71.590 56.685 ;
      RECT 72.310 52.230 72.470 59.085 ;
      RECT 72.860 52.230 73.020 56.685 ;
      RECT 73.740 52.230 73.900 59.085 ;
      RECT 74.290 52.230 74.450 56.685 ;
      RECT 75.170 52.230 75.330 57.885 ;
      RECT 92.510 52.230 92.670 55.285 ;
      RECT 93.890 52.230 94.050 54.685 ;
      RECT 94.440 52.230 94.600 55.285 ;
      RECT 95.820 52.230 95.980 55.885 ;
      RECT 96.370 52.230 96.530 55.285 ;
      RECT 97.750 52.230 97.910 57.085 ;
      RECT 98.300 52.230 98.460 55.285 ;
      RECT 99.680 52.230 99.840 58.285 ;
      RECT 100.230 52.230 100.390 55.285 ;
      RECT 101.610 52.230 101.770 58.285 ;
      RECT 102.160 52.230 102.320 55.285 ;
      RECT 103.540 52.230 103.700 57.085 ;
      RECT 104.090 52.230 104.250 55.285 ;
      RECT 105.470 52.230 105.630 55.885 ;
      RECT 106.020 52.230 106.180 55.285 ;
      RECT 107.400 52.230 107.560 54.685 ;
      RECT 10.975 52.975 11.265 53.265 ;
      RECT 25.765 52.975 26.055 53.265 ;
      RECT 30.695 52.975 30.985 53.265 ;
      RECT 45.485 52.975 45.775 53.265 ;
      RECT 50.415 52.975 50.705 53.265 ;
      RECT 6.595 53.575 6.885 53.865 ;
      RECT 11.525 53.575 11.815 53.865 ;
      RECT 16.455 53.575 16.745 53.865 ;
      RECT 21.385 53.575 21.675 53.865 ;
      RECT 26.315 53.575 26.605 53.865 ;
      RECT 31.245 53.575 31.535 53.865 ;
      RECT 36.175 53.575 36.465 53.865 ;
      RECT 41.105 53.575 41.395 53.865 ;
      RECT 46.035 53.575 46.325 53.865 ;
      RECT 50.965 53.575 51.255 53.865 ;
      RECT 15.905 54.175 16.195 54.465 ;
      RECT 20.835 54.175 21.125 54.465 ;
      RECT 35.625 54.175 35.915 54.465 ;
      RECT 40.555 54.175 40.845 54.465 ;
      RECT 55.345 54.175 55.635 54.465 ;
      RECT 93.825 54.685 94.115 54.975 ;
      RECT 107.335 54.685 107.625 54.975 ;
      RECT 13.715 54.775 14.005 55.065 ;
      RECT 23.575 54.775 23.865 55.065 ;
      RECT 33.435 54.775 33.725 55.065 ;
      RECT 43.295 54.775 43.585 55.065 ;
      RECT 53.155 54.775 53.445 55.065 ;
      RECT 13.780 55.065 13.940 56.560 ;
      RECT 23.640 55.065 23.800 56.560 ;
      RECT 33.500 55.065 33.660 56.560 ;
      RECT 43.360 55.065 43.520 56.560 ;
      RECT 53.220 55.065 53.380 56.560 ;
      RECT 92.445 55.285 92.735 55.575 ;
      RECT 94.375 55.285 94.665 55.575 ;
      RECT 96.305 55.285 96.595 55.575 ;
      RECT 98.235 55.285 98.525 55.575 ;
      RECT 100.165 55.285 100.455 55.575 ;
      RECT 102.095 55.285 102.385 55.575 ;
      RECT 104.025 55.285 104.315 55.575 ;
      RECT 105.955 55.285 106.245 55.575 ;
      RECT 95.755 55.885 96.045 56.175 ;
      RECT 105.405 55.885 105.695 56.175 ;
      RECT 8.785 55.975 9.075 56.265 ;
      RECT 18.645 55.975 18.935 56.265 ;
      RECT 28.505 55.975 28.795 56.265 ;
      RECT 38.365 55.975 38.655 56.265 ;
      RECT 48.225 55.975 48.515 56.265 ;
      RECT 8.850 56.265 9.010 56.560 ;
      RECT 18.710 56.265 18.870 56.560 ;
      RECT 28.570 56.265 28.730 56.560 ;
      RECT 38.430 56.265 38.590 56.560 ;
      RECT 48.290 56.265 48.450 56.560 ;
      RECT 0.130 56.560 6.270 56.820 ;
      RECT 8.800 56.560 9.060 56.820 ;
      RECT 13.730 56.560 13.990 56.820 ;
      RECT 18.660 56.560 18.920 56.820 ;
      RECT 23.590 56.560 23.850 56.820 ;
      RECT 28.520 56.560 28.780 56.820 ;
      RECT 33.450 56.560 33.710 56.820 ;
      RECT 38.380 56.560 38.640 56.820 ;
      RECT 43.310 56.560 43.570 56.820 ;
      RECT 48.240 56.560 48.500 56.820 ;
      RECT 53.170 56.560 53.430 56.820 ;
      RECT 55.960 56.560 64.500 56.820 ;
      RECT 69.935 56.685 70.225 56.975 ;
      RECT 71.365 56.685 71.655 56.975 ;
      RECT 72.795 56.685 73.085 56.975 ;
      RECT 74.225 56.685 74.515 56.975 ;
      RECT 0.130 56.820 0.430 60.400 ;
      RECT 1.730 56.820 1.890 57.520 ;
      RECT 6.110 56.820 6.270 57.520 ;
      RECT 55.960 56.820 56.120 57.520 ;
      RECT 60.340 56.820 60.500 57.520 ;
      RECT 64.200 56.820 64.500 60.400 ;
      RECT 6.660 57.020 6.820 58.575 ;
      RECT 11.040 57.020 11.200 57.975 ;
      RECT 11.590 57.020 11.750 58.575 ;
      RECT 15.970 57.020 16.130 59.175 ;
      RECT 16.520 57.020 16.680 58.575 ;
      RECT 20.900 57.020 21.060 59.175 ;
      RECT 21.450 57.020 21.610 58.575 ;
      RECT 25.830 57.020 25.990 57.975 ;
      RECT 26.380 57.020 26.540 58.575 ;
      RECT 30.760 57.020 30.920 57.975 ;
      RECT 31.310 57.020 31.470 58.575 ;
      RECT 35.690 57.020 35.850 59.175 ;
      RECT 36.240 57.020 36.400 58.575 ;
      RECT 40.620 57.020 40.780 59.175 ;
      RECT 41.170 57.020 41.330 58.575 ;
      RECT 45.550 57.020 45.710 57.975 ;
      RECT 46.100 57.020 46.260 58.575 ;
      RECT 50.480 57.020 50.640 57.975 ;
      RECT 51.030 57.020 51.190 58.575 ;
      RECT 55.410 57.020 55.570 59.175 ;
      RECT 97.685 57.085 97.975 57.375 ;
      RECT 103.475 57.085 103.765 57.375 ;
      RECT 70.815 57.885 71.105 58.175 ;
      RECT 75.105 57.885 75.395 58.175 ;
      RECT 10.975 57.975 11.265 58.265 ;
      RECT 25.765 57.975 26.055 58.265 ;
      RECT 30.695 57.975 30.985 58.265 ;
      RECT 45.485 57.975 45.775 58.265 ;
      RECT 50.415 57.975 50.705 58.265 ;
      RECT 99.615 58.285 99.905 58.575 ;
      RECT 101.545 58.285 101.835 58.575 ;
      RECT 6.595 58.575 6.885 58.865 ;
      RECT 11.525 58.575 11.815 58.865 ;
      RECT 16.455 58.575 16.745 58.865 ;
      RECT 21.385 58.575 21.675 58.865 ;
      RECT 26.315 58.575 26.605 58.865 ;
      RECT 31.245 58.575 31.535 58.865 ;
      RECT 36.175 58.575 36.465 58.865 ;
      RECT 41.105 58.575 41.395 58.865 ;
      RECT 46.035 58.575 46.325 58.865 ;
      RECT 50.965 58.575 51.255 58.865 ;
      RECT 96.995 58.885 97.285 59.175 ;
      RECT 98.925 58.885 99.215 59.175 ;
      RECT 100.855 58.885 101.145 59.175 ;
      RECT 102.785 58.885 103.075 59.175 ;
      RECT 72.245 59.085 72.535 59.375 ;
      RECT 73.675 59.085 73.965 59.375 ;
      RECT 15.905 59.175 16.195 59.465 ;
      RECT 20.835 59.175 21.125 59.465 ;
      RECT 35.625 59.175 35.915 59.465 ;
      RECT 40.555 59.175 40.845 59.465 ;
      RECT 55.345 59.175 55.635 59.465 ;
      RECT 97.060 59.175 97.220 60.670 ;
      RECT 98.990 59.175 99.150 60.670 ;
      RECT 100.920 59.175 101.080 60.670 ;
      RECT 102.850 59.175 103.010 60.670 ;
      RECT 71.805 59.685 72.095 59.975 ;
      RECT 73.235 59.685 73.525 59.975 ;
      RECT 71.870 59.975 72.030 61.470 ;
      RECT 73.300 59.975 73.460 61.470 ;
      RECT 93.135 60.085 93.425 60.375 ;
      RECT 95.065 60.085 95.355 60.375 ;
      RECT 104.715 60.085 105.005 60.375 ;
      RECT 106.645 60.085 106.935 60.375 ;
      RECT 93.200 60.375 93.360 60.670 ;
      RECT 95.130 60.375 95.290 60.670 ;
      RECT 104.780 60.375 104.940 60.670 ;
      RECT 106.710 60.375 106.870 60.670 ;
      RECT 0.130 60.400 64.500 60.700 ;
      RECT 88.980 60.670 92.120 60.930 ;
      RECT 93.150 60.670 93.410 60.930 ;
      RECT 95.080 60.670 95.340 60.930 ;
      RECT 97.010 60.670 97.270 60.930 ;
      RECT 98.940 60.670 99.200 60.930 ;
      RECT 100.870 60.670 101.130 60.930 ;
      RECT 102.800 60.670 103.060 60.930 ;
      RECT 104.730 60.670 104.990 60.930 ;
      RECT 106.660 60.670 106.920 60.930 ;
      RECT 107.950 60.670 114.690 60.930 ;
      RECT 70.375 60.885 70.665 61.175 ;
      RECT 74.665 60.885 74.955 61.175 ;
      RECT 88.980 60.930 89.280 68.410 ;
      RECT 90.580 60.930 90.740 63.130 ;
      RECT 91.960 60.930 92.120 63.130 ;
      RECT 107.950 60.930 108.110 63.130 ;
      RECT 109.330 60.930 109.490 63.130 ;
      RECT 114.390 60.930 114.690 68.410 ;
      RECT 92.510 61.130 92.670 64.185 ;
      RECT 93.890 61.130 94.050 63.585 ;
      RECT 94.440 61.130 94.600 64.185 ;
      RECT 95.820 61.130 95.980 64.785 ;
      RECT 96.370 61.130 96.530 64.185 ;
      RECT 97.750 61.130 97.910 65.985 ;
      RECT 98.300 61.130 98.460 64.185 ;
      RECT 99.680 61.130 99.840 67.185 ;
      RECT 100.230 61.130 100.390 64.185 ;
      RECT 101.610 61.130 101.770 67.185 ;
      RECT 102.160 61.130 102.320 64.185 ;
      RECT 103.540 61.130 103.700 65.985 ;
      RECT 104.090 61.130 104.250 64.185 ;
      RECT 105.470 61.130 105.630 64.785 ;
      RECT 106.020 61.130 106.180 64.185 ;
      RECT 107.400 61.130 107.560 63.585 ;
      RECT 70.440 61.175 70.600 61.470 ;
      RECT 74.730 61.175 74.890 61.470 ;
      RECT 66.970 61.470 69.610 61.730 ;
      RECT 70.390 61.470 70.650 61.730 ;
      RECT 71.820 61.470 72.080 61.730 ;
      RECT 73.250 61.470 73.510 61.730 ;
      RECT 74.680 61.470 74.940 61.730 ;
      RECT 75.720 61.470 86.300 61.730 ;
      RECT 66.970 61.730 67.270 69.970 ;
      RECT 68.570 61.730 68.730 65.930 ;
      RECT 69.450 61.730 69.610 65.930 ;
      RECT 75.720 61.730 75.880 65.930 ;
      RECT 76.600 61.730 76.760 65.930 ;
      RECT 86.000 61.730 86.300 69.970 ;
      RECT 70.000 61.930 70.160 66.385 ;
      RECT 70.880 61.930 71.040 67.585 ;
      RECT 71.430 61.930 71.590 66.385 ;
      RECT 72.310 61.930 72.470 68.785 ;
      RECT 72.860 61.930 73.020 66.385 ;
      RECT 73.740 61.930 73.900 68.785 ;
      RECT 74.290 61.930 74.450 66.385 ;
      RECT 75.170 61.930 75.330 67.585 ;
      RECT 93.825 63.585 94.115 63.875 ;
      RECT 107.335 63.585 107.625 63.875 ;
      RECT 92.445 64.185 92.735 64.475 ;
      RECT 94.375 64.185 94.665 64.475 ;
      RECT 96.305 64.185 96.595 64.475 ;
      RECT 98.235 64.185 98.525 64.475 ;
      RECT 100.165 64.185 100.455 64.475 ;
      RECT 102.095 64.185 102.385 64.475 ;
      RECT 104.025 64.185 104.315 64.475 ;
      RECT 105.955 64.185 106.245 64.475 ;
      RECT 95.755 64.785 96.045 65.075 ;
      RECT 105.405 64.785 105.695 65.075 ;
      RECT 97.685 65.985 97.975 66.275 ;
      RECT 103.475 65.985 103.765 66.275 ;
      RECT 69.935 66.385 70.225 66.675 ;
      RECT 71.365 66.385 71.655 66.675 ;
      RECT 72.795 66.385 73.085 66.675 ;
      RECT 74.225 66.385 74.515 66.675 ;
      RECT 99.615 67.185 99.905 67.475 ;
      RECT 101.545 67.185 101.835 67.475 ;
      RECT 70.815 67.585 71.105 67.875 ;
      RECT 75.105 67.585 75.395 67.875 ;
      RECT 88.980 68.410 114.690 68.710 ;
      RECT 72.245 68.785 72.535 69.075 ;
      RECT 73.675 68.785 73.965 69.075 ;
      RECT 72.625 69.385 72.915 69.675 ;
      RECT 75.555 69.385 75.845 69.675 ;
      RECT 72.690 69.675 72.850 69.970 ;
      RECT 75.620 69.675 75.780 69.970 ;
      RECT 66.970 69.970 71.110 70.230 ;
      RECT 72.640 69.970 72.900 70.230 ;
      RECT 75.570 69.970 75.830 70.230 ;
      RECT 77.360 69.970 86.300 70.230 ;
      RECT 66.970 70.230 67.270 74.670 ;
      RECT 68.570 70.230 68.730 72.430 ;
      RECT 70.950 70.230 71.110 72.430 ;
      RECT 77.360 70.230 77.520 72.430 ;
      RECT 79.740 70.230 79.900 72.430 ;
      RECT 86.000 70.230 86.300 74.670 ;
      RECT 71.500 70.430 71.660 73.485 ;
      RECT 73.880 70.430 74.040 72.885 ;
      RECT 74.430 70.430 74.590 73.485 ;
      RECT 76.810 70.430 76.970 72.885 ;
      RECT 73.815 72.885 74.105 73.175 ;
      RECT 76.745 72.885 77.035 73.175 ;
      RECT 71.435 73.485 71.725 73.775 ;
      RECT 74.365 73.485 74.655 73.775 ;
      RECT 72.625 74.085 72.915 74.375 ;
      RECT 75.555 74.085 75.845 74.375 ;
      RECT 72.690 74.375 72.850 74.670 ;
      RECT 75.620 74.375 75.780 74.670 ;
      RECT 66.970 74.670 71.110 74.930 ;
      RECT 72.640 74.670 72.900 74.930 ;
      RECT 75.570 74.670 75.830 74.930 ;
      RECT 77.360 74.670 86.300 74.930 ;
      RECT 66.970 74.930 67.270 79.410 ;
      RECT 68.570 74.930 68.730 77.130 ;
      RECT 70.950 74.930 71.110 77.130 ;
      RECT 77.360 74.930 77.520 77.130 ;
      RECT 79.740 74.930 79.900 77.130 ;
      RECT 86.000 74.930 86.300 79.410 ;
      RECT 71.500 75.130 71.660 78.185 ;
      RECT 73.880 75.130 74.040 77.585 ;
      RECT 74.430 75.130 74.590 78.185 ;
      RECT 76.810 75.130 76.970 77.585 ;
      RECT 73.815 77.585 74.105 77.875 ;
      RECT 76.745 77.585 77.035 77.875 ;
      RECT 71.435 78.185 71.725 78.475 ;
      RECT 74.365 78.185 74.655 78.475 ;
      RECT 66.970 79.410 86.300 79.710 ;
    LAYER Metal2 ;
      RECT 44.670 0.080 45.070 0.480 ;
      RECT 72.190 0.080 72.590 0.480 ;
      RECT 93.780 0.080 94.180 0.480 ;
      RECT 124.390 0.080 124.790 0.480 ;
      RECT 23.610 0.290 24.010 0.690 ;
      RECT 107.850 0.290 108.250 0.690 ;
      RECT 37.580 1.360 48.020 1.660 ;
      RECT 70.590 1.360 72.540 1.660 ;
      RECT 81.240 1.360 94.130 1.660 ;
      RECT 123.090 1.360 126.540 1.660 ;
      RECT 10.110 1.570 25.760 1.870 ;
      RECT 100.110 1.570 108.200 1.870 ;
      RECT 53.490 1.960 73.140 2.260 ;
      RECT 83.620 1.960 94.730 2.260 ;
      RECT 117.780 1.960 124.740 2.260 ;
      RECT 106.490 2.170 112.400 2.470 ;
      RECT 36.200 2.560 46.220 2.860 ;
      RECT 120.160 2.560 125.940 2.860 ;
      RECT 7.180 2.770 24.560 3.070 ;
      RECT 32.340 3.160 45.020 3.460 ;
      RECT 1.870 3.370 23.960 3.670 ;
      RECT 33.720 3.760 45.620 4.060 ;
      RECT 4.250 3.970 26.360 4.270 ;
      RECT 103.300 4.170 110.600 4.470 ;
      RECT 100.110 4.770 108.200 5.070 ;
      RECT 118.970 5.060 125.940 5.360 ;
      RECT 106.550 5.370 111.800 5.670 ;
      RECT 82.430 5.460 93.530 5.760 ;
      RECT 117.780 5.660 124.740 5.960 ;
      RECT 81.240 6.060 94.130 6.360 ;
      RECT 118.660 6.260 127.140 6.560 ;
      RECT 83.620 6.660 94.730 6.960 ;
      RECT 103.330 7.170 110.600 7.470 ;
      RECT 3.060 7.470 26.360 7.770 ;
      RECT 102.420 7.770 111.200 8.070 ;
      RECT 1.870 8.070 23.960 8.370 ;
      RECT 118.220 8.260 126.540 8.560 ;
      RECT 22.310 8.670 26.960 8.970 ;
      RECT 117.780 8.860 124.740 9.160 ;
      RECT 100.990 8.970 110.600 9.270 ;
      RECT 33.030 9.260 45.620 9.560 ;
      RECT 118.290 9.460 125.340 9.760 ;
      RECT 41.990 9.860 45.620 10.160 ;
      RECT 82.430 10.160 93.530 10.460 ;
      RECT 100.110 10.170 112.400 10.470 ;
      RECT 12.090 10.470 26.960 10.770 ;
      RECT 83.550 10.760 92.930 11.060 ;
      RECT 41.440 11.060 46.820 11.360 ;
      RECT 22.310 11.070 25.160 11.370 ;
      RECT 118.035 11.460 127.140 11.760 ;
      RECT 81.620 11.960 92.330 12.260 ;
      RECT 33.720 12.260 48.020 12.560 ;
      RECT 1.870 12.270 26.960 12.570 ;
      RECT 100.550 12.670 109.400 12.970 ;
      RECT 40.060 12.860 45.020 13.160 ;
      RECT 80.240 13.160 94.730 13.460 ;
      RECT 32.340 13.460 46.220 13.760 ;
      RECT 101.980 13.870 108.800 14.170 ;
      RECT 12.090 14.070 25.760 14.370 ;
      RECT 100.110 14.470 108.200 14.770 ;
      RECT 100.620 15.070 110.000 15.370 ;
      RECT 100.365 17.570 111.800 17.870 ;
      RECT 80.930 18.660 91.130 18.960 ;
      RECT 33.030 18.960 45.620 19.260 ;
      RECT 82.860 19.860 91.730 20.160 ;
      RECT 42.680 20.160 46.820 20.460 ;
      RECT 83.550 20.460 92.330 20.760 ;
      RECT 32.340 20.760 45.020 21.060 ;
      RECT 34.720 21.360 47.420 21.660 ;
      RECT 81.620 21.660 92.930 21.960 ;
      RECT 80.240 22.860 94.730 23.160 ;
      RECT 33.530 24.860 47.420 25.160 ;
      RECT 80.930 28.360 91.730 28.660 ;
      RECT 82.860 29.560 91.130 29.860 ;
      RECT 13.710 49.770 61.920 50.070 ;
      RECT 71.800 49.980 81.320 50.280 ;
      RECT 95.060 49.980 111.510 50.280 ;
      RECT 8.780 50.970 62.520 51.270 ;
      RECT 70.370 51.180 81.920 51.480 ;
      RECT 93.130 51.180 110.910 51.480 ;
      RECT 10.970 52.970 61.920 53.270 ;
      RECT 6.590 53.570 63.120 53.870 ;
      RECT 15.900 54.170 62.520 54.470 ;
      RECT 93.820 54.680 112.110 54.980 ;
      RECT 13.710 54.770 62.520 55.070 ;
      RECT 92.440 55.280 113.310 55.580 ;
      RECT 95.750 55.880 111.510 56.180 ;
      RECT 8.780 55.970 61.920 56.270 ;
      RECT 69.930 56.680 84.920 56.980 ;
      RECT 97.680 57.080 112.710 57.380 ;
      RECT 70.810 57.880 83.120 58.180 ;
      RECT 10.970 57.970 62.520 58.270 ;
      RECT 99.610 58.280 110.910 58.580 ;
      RECT 6.590 58.570 63.120 58.870 ;
      RECT 96.990 58.880 111.510 59.180 ;
      RECT 72.240 59.080 82.520 59.380 ;
      RECT 15.900 59.170 61.920 59.470 ;
      RECT 71.800 59.680 81.920 59.980 ;
      RECT 93.130 60.080 110.910 60.380 ;
      RECT 62.770 60.350 63.170 60.750 ;
      RECT 70.370 60.880 81.320 61.180 ;
      RECT 93.820 63.580 110.910 63.880 ;
      RECT 92.440 64.180 113.310 64.480 ;
      RECT 95.750 64.780 112.110 65.080 ;
      RECT 97.680 65.980 111.510 66.280 ;
      RECT 69.930 66.380 84.920 66.680 ;
      RECT 99.610 67.180 112.710 67.480 ;
      RECT 70.810 67.580 82.520 67.880 ;
      RECT 112.960 68.360 113.360 68.760 ;
      RECT 72.240 68.780 83.120 69.080 ;
      RECT 72.620 69.380 83.720 69.680 ;
      RECT 73.810 72.880 84.920 73.180 ;
      RECT 71.430 73.480 84.320 73.780 ;
      RECT 72.620 74.080 83.720 74.380 ;
      RECT 73.810 77.580 84.920 77.880 ;
      RECT 71.430 78.180 84.320 78.480 ;
      RECT 83.970 79.360 84.370 79.760 ;
    LAYER Metal3 ;
      RECT 44.720 0.130 45.020 32.510 ;
      RECT 72.240 0.130 72.540 39.610 ;
      RECT 93.830 0.130 94.130 39.610 ;
      RECT 124.440 0.130 124.740 39.610 ;
      RECT 23.660 0.340 23.960 38.410 ;
      RECT 107.900 0.340 108.200 38.410 ;
      RECT 47.720 1.360 48.020 47.410 ;
      RECT 126.240 1.360 126.540 25.540 ;
      RECT 25.460 1.570 25.760 30.710 ;
      RECT 72.840 1.960 73.140 34.310 ;
      RECT 94.430 1.960 94.730 30.160 ;
      RECT 112.100 2.170 112.400 18.170 ;
      RECT 45.920 2.560 46.220 34.310 ;
      RECT 125.640 2.560 125.940 24.340 ;
      RECT 24.260 2.770 24.560 33.110 ;
      RECT 45.320 3.760 45.620 33.110 ;
      RECT 26.060 3.970 26.360 31.910 ;
      RECT 110.300 4.170 110.600 24.340 ;
      RECT 111.500 5.370 111.800 26.740 ;
      RECT 93.230 5.460 93.530 46.210 ;
      RECT 126.840 6.260 127.140 26.740 ;
      RECT 110.900 7.770 111.200 25.540 ;
      RECT 26.660 8.670 26.960 14.670 ;
      RECT 125.040 9.460 125.340 40.210 ;
      RECT 92.630 10.760 92.930 42.610 ;
      RECT 46.520 11.060 46.820 35.510 ;
      RECT 24.860 11.070 25.160 35.510 ;
      RECT 92.030 11.960 92.330 41.410 ;
      RECT 109.100 12.670 109.400 45.010 ;
      RECT 108.500 13.870 108.800 43.810 ;
      RECT 109.700 15.070 110.000 23.140 ;
      RECT 90.830 18.660 91.130 37.810 ;
      RECT 91.430 19.860 91.730 39.010 ;
      RECT 47.120 21.360 47.420 46.210 ;
      RECT 81.020 37.510 81.320 61.180 ;
      RECT 84.020 38.110 84.320 79.710 ;
      RECT 113.010 38.110 113.310 68.710 ;
      RECT 81.620 38.710 81.920 59.980 ;
      RECT 62.820 39.310 63.120 60.700 ;
      RECT 110.610 41.110 110.910 63.880 ;
      RECT 111.210 42.310 111.510 66.280 ;
      RECT 62.220 43.510 62.520 58.270 ;
      RECT 82.220 43.510 82.520 67.880 ;
      RECT 112.410 43.510 112.710 67.480 ;
      RECT 61.620 44.710 61.920 59.470 ;
      RECT 82.820 44.710 83.120 69.080 ;
      RECT 111.810 44.710 112.110 65.080 ;
      RECT 83.420 47.110 83.720 74.380 ;
      RECT 84.620 49.680 84.920 77.880 ;
    LAYER Metal4 ;
      RECT 109.100 20.440 111.100 20.740 ;
      RECT 107.900 21.040 109.900 21.340 ;
      RECT 108.500 21.640 110.500 21.940 ;
      RECT 124.440 22.240 126.440 22.540 ;
      RECT 109.700 22.840 125.340 23.140 ;
      RECT 110.300 24.040 125.940 24.340 ;
      RECT 110.900 25.240 126.540 25.540 ;
      RECT 111.500 26.440 127.140 26.740 ;
      RECT 25.460 30.410 47.420 30.710 ;
      RECT 23.660 31.010 25.660 31.310 ;
      RECT 26.060 31.610 48.020 31.910 ;
      RECT 44.720 32.210 72.540 32.510 ;
      RECT 24.260 32.810 45.620 33.110 ;
      RECT 45.920 34.010 73.140 34.310 ;
      RECT 24.860 35.210 46.820 35.510 ;
      RECT 83.020 37.510 91.130 37.810 ;
      RECT 25.660 38.110 113.310 38.410 ;
      RECT 83.620 38.710 91.730 39.010 ;
      RECT 64.820 39.310 124.740 39.610 ;
      RECT 92.030 41.110 110.910 41.410 ;
      RECT 92.630 42.310 111.510 42.610 ;
      RECT 62.220 43.510 112.710 43.810 ;
      RECT 61.620 44.710 112.110 45.010 ;
      RECT 47.120 45.910 93.530 46.210 ;
      RECT 47.720 47.110 83.720 47.410 ;
  END
END comparator

END LIBRARY
