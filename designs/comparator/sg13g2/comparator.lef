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
  SIZE 119.050 BY 119.760 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 23.660 76.620 25.660 76.920 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 45.460 77.820 47.460 78.120 ;
    END
  END VSS
  PIN INP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 74.710 76.020 76.710 76.320 ;
    END
  END INP
  PIN INN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 75.310 77.220 77.310 77.520 ;
    END
  END INN
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 115.440 78.420 117.440 78.720 ;
    END
  END OUT
  OBS
    LAYER Metal1 ;
      RECT 31.410 0.130 52.540 0.430 ;
      RECT 54.800 0.130 81.190 0.430 ;
      RECT 0.340 0.340 28.940 0.640 ;
      RECT 83.660 0.340 109.370 0.640 ;
      RECT 31.410 0.430 31.710 66.290 ;
      RECT 52.240 0.430 52.540 66.290 ;
      RECT 54.800 0.430 55.100 5.510 ;
      RECT 80.890 0.430 81.190 5.510 ;
      RECT 0.340 0.640 0.640 14.100 ;
      RECT 28.640 0.640 28.940 14.100 ;
      RECT 83.660 0.640 83.960 8.120 ;
      RECT 109.070 0.640 109.370 8.120 ;
      RECT 38.255 1.365 38.545 1.655 ;
      RECT 41.185 1.365 41.475 1.655 ;
      RECT 44.115 1.365 44.405 1.655 ;
      RECT 64.575 1.365 64.865 1.655 ;
      RECT 67.505 1.365 67.795 1.655 ;
      RECT 21.835 1.575 22.125 1.865 ;
      RECT 94.295 1.575 94.585 1.865 ;
      RECT 96.225 1.575 96.515 1.865 ;
      RECT 38.320 1.655 38.480 6.510 ;
      RECT 41.250 1.655 41.410 6.510 ;
      RECT 44.180 1.655 44.340 6.510 ;
      RECT 64.640 1.655 64.800 5.310 ;
      RECT 67.570 1.655 67.730 5.310 ;
      RECT 21.900 1.865 22.060 9.120 ;
      RECT 94.360 1.865 94.520 7.920 ;
      RECT 96.290 1.865 96.450 7.920 ;
      RECT 59.265 1.965 59.555 2.255 ;
      RECT 68.055 1.965 68.345 2.255 ;
      RECT 59.330 2.255 59.490 5.310 ;
      RECT 68.120 2.255 68.280 5.310 ;
      RECT 35.875 2.565 36.165 2.855 ;
      RECT 38.805 2.565 39.095 2.855 ;
      RECT 41.735 2.565 42.025 2.855 ;
      RECT 61.645 2.565 61.935 2.855 ;
      RECT 62.195 2.565 62.485 2.855 ;
      RECT 65.125 2.565 65.415 2.855 ;
      RECT 70.435 2.565 70.725 2.855 ;
      RECT 18.905 2.775 19.195 3.065 ;
      RECT 92.365 2.775 92.655 3.065 ;
      RECT 98.155 2.775 98.445 3.065 ;
      RECT 35.940 2.855 36.100 6.510 ;
      RECT 38.870 2.855 39.030 6.510 ;
      RECT 41.800 2.855 41.960 6.510 ;
      RECT 61.710 2.855 61.870 5.310 ;
      RECT 62.260 2.855 62.420 5.310 ;
      RECT 65.190 2.855 65.350 5.310 ;
      RECT 70.500 2.855 70.660 5.310 ;
      RECT 18.970 3.065 19.130 9.120 ;
      RECT 92.430 3.065 92.590 7.920 ;
      RECT 98.220 3.065 98.380 7.920 ;
      RECT 32.945 3.165 33.235 3.455 ;
      RECT 56.400 3.310 56.560 5.510 ;
      RECT 58.780 3.310 58.940 5.510 ;
      RECT 71.050 3.310 71.210 5.510 ;
      RECT 73.430 3.310 73.590 5.510 ;
      RECT 33.010 3.455 33.170 6.510 ;
      RECT 35.325 3.765 35.615 4.055 ;
      RECT 10.115 3.975 10.405 4.265 ;
      RECT 13.045 3.975 13.335 4.265 ;
      RECT 15.975 3.975 16.265 4.265 ;
      RECT 90.435 3.975 90.725 4.265 ;
      RECT 100.085 3.975 100.375 4.265 ;
      RECT 35.390 4.055 35.550 6.510 ;
      RECT 10.180 4.265 10.340 9.120 ;
      RECT 13.110 4.265 13.270 9.120 ;
      RECT 16.040 4.265 16.200 9.120 ;
      RECT 90.500 4.265 90.660 7.920 ;
      RECT 100.150 4.265 100.310 7.920 ;
      RECT 87.125 4.575 87.415 4.865 ;
      RECT 89.055 4.575 89.345 4.865 ;
      RECT 90.985 4.575 91.275 4.865 ;
      RECT 92.915 4.575 93.205 4.865 ;
      RECT 94.845 4.575 95.135 4.865 ;
      RECT 96.775 4.575 97.065 4.865 ;
      RECT 98.705 4.575 98.995 4.865 ;
      RECT 100.635 4.575 100.925 4.865 ;
      RECT 87.190 4.865 87.350 7.920 ;
      RECT 89.120 4.865 89.280 7.920 ;
      RECT 91.050 4.865 91.210 7.920 ;
      RECT 92.980 4.865 93.140 7.920 ;
      RECT 94.910 4.865 95.070 7.920 ;
      RECT 96.840 4.865 97.000 7.920 ;
      RECT 98.770 4.865 98.930 7.920 ;
      RECT 100.700 4.865 100.860 7.920 ;
      RECT 7.185 5.175 7.475 5.465 ;
      RECT 88.505 5.175 88.795 5.465 ;
      RECT 102.015 5.175 102.305 5.465 ;
      RECT 7.250 5.465 7.410 9.120 ;
      RECT 88.570 5.465 88.730 7.920 ;
      RECT 102.080 5.465 102.240 7.920 ;
      RECT 54.800 5.510 58.940 5.770 ;
      RECT 60.470 5.510 60.730 5.770 ;
      RECT 63.400 5.510 63.660 5.770 ;
      RECT 66.330 5.510 66.590 5.770 ;
      RECT 69.260 5.510 69.520 5.770 ;
      RECT 71.050 5.510 81.190 5.770 ;
      RECT 54.800 5.770 55.100 12.010 ;
      RECT 60.520 5.770 60.680 6.065 ;
      RECT 63.450 5.770 63.610 7.265 ;
      RECT 66.380 5.770 66.540 7.265 ;
      RECT 69.310 5.770 69.470 6.065 ;
      RECT 80.890 5.770 81.190 12.010 ;
      RECT 1.875 5.775 2.165 6.065 ;
      RECT 4.805 5.775 5.095 6.065 ;
      RECT 7.735 5.775 8.025 6.065 ;
      RECT 10.665 5.775 10.955 6.065 ;
      RECT 13.595 5.775 13.885 6.065 ;
      RECT 16.525 5.775 16.815 6.065 ;
      RECT 19.455 5.775 19.745 6.065 ;
      RECT 85.260 5.920 85.420 8.120 ;
      RECT 86.640 5.920 86.800 8.120 ;
      RECT 102.630 5.920 102.790 8.120 ;
      RECT 104.010 5.920 104.170 8.120 ;
      RECT 1.940 6.065 2.100 9.120 ;
      RECT 4.870 6.065 5.030 9.120 ;
      RECT 7.800 6.065 7.960 9.120 ;
      RECT 10.730 6.065 10.890 9.120 ;
      RECT 13.660 6.065 13.820 9.120 ;
      RECT 16.590 6.065 16.750 9.120 ;
      RECT 19.520 6.065 19.680 9.120 ;
      RECT 60.455 6.065 60.745 6.355 ;
      RECT 69.245 6.065 69.535 6.355 ;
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
      RECT 63.385 7.265 63.675 7.555 ;
      RECT 66.315 7.265 66.605 7.555 ;
      RECT 35.325 7.865 35.615 8.155 ;
      RECT 38.255 7.865 38.545 8.155 ;
      RECT 41.185 7.865 41.475 8.155 ;
      RECT 44.115 7.865 44.405 8.155 ;
      RECT 61.645 7.865 61.935 8.155 ;
      RECT 70.435 7.865 70.725 8.155 ;
      RECT 83.660 8.120 86.800 8.380 ;
      RECT 87.830 8.120 88.090 8.380 ;
      RECT 89.760 8.120 90.020 8.380 ;
      RECT 91.690 8.120 91.950 8.380 ;
      RECT 93.620 8.120 93.880 8.380 ;
      RECT 95.550 8.120 95.810 8.380 ;
      RECT 97.480 8.120 97.740 8.380 ;
      RECT 99.410 8.120 99.670 8.380 ;
      RECT 101.340 8.120 101.600 8.380 ;
      RECT 102.630 8.120 109.370 8.380 ;
      RECT 35.390 8.155 35.550 11.810 ;
      RECT 38.320 8.155 38.480 11.810 ;
      RECT 41.250 8.155 41.410 11.810 ;
      RECT 44.180 8.155 44.340 11.810 ;
      RECT 61.710 8.155 61.870 11.810 ;
      RECT 70.500 8.155 70.660 11.810 ;
      RECT 83.660 8.380 83.960 17.020 ;
      RECT 87.880 8.380 88.040 8.675 ;
      RECT 89.810 8.380 89.970 8.675 ;
      RECT 91.740 8.380 91.900 9.875 ;
      RECT 93.670 8.380 93.830 9.875 ;
      RECT 95.600 8.380 95.760 9.875 ;
      RECT 97.530 8.380 97.690 9.875 ;
      RECT 99.460 8.380 99.620 8.675 ;
      RECT 101.390 8.380 101.550 8.675 ;
      RECT 109.070 8.380 109.370 17.020 ;
      RECT 62.195 8.465 62.485 8.755 ;
      RECT 65.125 8.465 65.415 8.755 ;
      RECT 87.815 8.675 88.105 8.965 ;
      RECT 89.745 8.675 90.035 8.965 ;
      RECT 99.395 8.675 99.685 8.965 ;
      RECT 101.325 8.675 101.615 8.965 ;
      RECT 62.260 8.755 62.420 11.810 ;
      RECT 65.190 8.755 65.350 11.810 ;
      RECT 32.945 9.065 33.235 9.355 ;
      RECT 35.875 9.065 36.165 9.355 ;
      RECT 38.805 9.065 39.095 9.355 ;
      RECT 41.735 9.065 42.025 9.355 ;
      RECT 59.265 9.065 59.555 9.355 ;
      RECT 64.575 9.065 64.865 9.355 ;
      RECT 67.505 9.065 67.795 9.355 ;
      RECT 68.055 9.065 68.345 9.355 ;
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
      RECT 59.330 9.355 59.490 11.810 ;
      RECT 64.640 9.355 64.800 11.810 ;
      RECT 67.570 9.355 67.730 11.810 ;
      RECT 68.120 9.355 68.280 11.810 ;
      RECT 3.130 9.580 3.290 9.875 ;
      RECT 6.060 9.580 6.220 9.875 ;
      RECT 8.990 9.580 9.150 9.875 ;
      RECT 11.920 9.580 12.080 9.875 ;
      RECT 14.850 9.580 15.010 9.875 ;
      RECT 17.780 9.580 17.940 9.875 ;
      RECT 20.710 9.580 20.870 9.875 ;
      RECT 56.400 9.810 56.560 12.010 ;
      RECT 58.780 9.810 58.940 12.010 ;
      RECT 71.050 9.810 71.210 12.010 ;
      RECT 73.430 9.810 73.590 12.010 ;
      RECT 3.065 9.875 3.355 10.165 ;
      RECT 5.995 9.875 6.285 10.165 ;
      RECT 8.925 9.875 9.215 10.165 ;
      RECT 11.855 9.875 12.145 10.165 ;
      RECT 14.785 9.875 15.075 10.165 ;
      RECT 17.715 9.875 18.005 10.165 ;
      RECT 20.645 9.875 20.935 10.165 ;
      RECT 91.675 9.875 91.965 10.165 ;
      RECT 93.605 9.875 93.895 10.165 ;
      RECT 95.535 9.875 95.825 10.165 ;
      RECT 97.465 9.875 97.755 10.165 ;
      RECT 1.875 10.475 2.165 10.765 ;
      RECT 94.295 10.475 94.585 10.765 ;
      RECT 96.225 10.475 96.515 10.765 ;
      RECT 1.940 10.765 2.100 12.100 ;
      RECT 94.360 10.765 94.520 16.820 ;
      RECT 96.290 10.765 96.450 16.820 ;
      RECT 22.315 11.075 22.605 11.365 ;
      RECT 22.380 11.365 22.540 12.100 ;
      RECT 92.365 11.675 92.655 11.965 ;
      RECT 98.155 11.675 98.445 11.965 ;
      RECT 92.430 11.965 92.590 16.820 ;
      RECT 98.220 11.965 98.380 16.820 ;
      RECT 34.150 12.010 34.410 12.270 ;
      RECT 37.080 12.010 37.340 12.270 ;
      RECT 40.010 12.010 40.270 12.270 ;
      RECT 42.940 12.010 43.200 12.270 ;
      RECT 54.800 12.010 58.940 12.270 ;
      RECT 60.470 12.010 60.730 12.270 ;
      RECT 63.400 12.010 63.660 12.270 ;
      RECT 66.330 12.010 66.590 12.270 ;
      RECT 69.260 12.010 69.520 12.270 ;
      RECT 71.050 12.010 81.190 12.270 ;
      RECT 34.200 12.270 34.360 12.565 ;
      RECT 37.130 12.270 37.290 12.565 ;
      RECT 40.060 12.270 40.220 12.565 ;
      RECT 42.990 12.270 43.150 12.565 ;
      RECT 54.800 12.270 55.100 21.710 ;
      RECT 60.520 12.270 60.680 12.565 ;
      RECT 63.450 12.270 63.610 13.765 ;
      RECT 66.380 12.270 66.540 13.765 ;
      RECT 69.310 12.270 69.470 12.565 ;
      RECT 80.890 12.270 81.190 21.710 ;
      RECT 12.110 12.320 12.370 12.580 ;
      RECT 34.135 12.565 34.425 12.855 ;
      RECT 37.065 12.565 37.355 12.855 ;
      RECT 39.995 12.565 40.285 12.855 ;
      RECT 42.925 12.565 43.215 12.855 ;
      RECT 60.455 12.565 60.745 12.855 ;
      RECT 69.245 12.565 69.535 12.855 ;
      RECT 12.160 12.580 12.320 12.875 ;
      RECT 12.095 12.875 12.385 13.165 ;
      RECT 90.435 12.875 90.725 13.165 ;
      RECT 100.085 12.875 100.375 13.165 ;
      RECT 35.325 13.165 35.615 13.455 ;
      RECT 38.255 13.165 38.545 13.455 ;
      RECT 41.185 13.165 41.475 13.455 ;
      RECT 44.115 13.165 44.405 13.455 ;
      RECT 90.500 13.165 90.660 16.820 ;
      RECT 100.150 13.165 100.310 16.820 ;
      RECT 35.390 13.455 35.550 17.110 ;
      RECT 38.320 13.455 38.480 17.110 ;
      RECT 41.250 13.455 41.410 17.110 ;
      RECT 44.180 13.455 44.340 17.110 ;
      RECT 87.125 13.475 87.415 13.765 ;
      RECT 89.055 13.475 89.345 13.765 ;
      RECT 90.985 13.475 91.275 13.765 ;
      RECT 92.915 13.475 93.205 13.765 ;
      RECT 94.845 13.475 95.135 13.765 ;
      RECT 96.775 13.475 97.065 13.765 ;
      RECT 98.705 13.475 98.995 13.765 ;
      RECT 100.635 13.475 100.925 13.765 ;
      RECT 63.385 13.765 63.675 14.055 ;
      RECT 66.315 13.765 66.605 14.055 ;
      RECT 87.190 13.765 87.350 16.820 ;
      RECT 89.120 13.765 89.280 16.820 ;
      RECT 91.050 13.765 91.210 16.820 ;
      RECT 92.980 13.765 93.140 16.820 ;
      RECT 94.910 13.765 95.070 16.820 ;
      RECT 96.840 13.765 97.000 16.820 ;
      RECT 98.770 13.765 98.930 16.820 ;
      RECT 100.700 13.765 100.860 16.820 ;
      RECT 88.505 14.075 88.795 14.365 ;
      RECT 102.015 14.075 102.305 14.365 ;
      RECT 0.340 14.100 28.940 14.400 ;
      RECT 32.945 14.365 33.235 14.655 ;
      RECT 35.875 14.365 36.165 14.655 ;
      RECT 38.805 14.365 39.095 14.655 ;
      RECT 41.735 14.365 42.025 14.655 ;
      RECT 61.575 14.365 61.865 14.655 ;
      RECT 63.505 14.365 63.795 14.655 ;
      RECT 88.570 14.365 88.730 16.820 ;
      RECT 102.080 14.365 102.240 16.820 ;
      RECT 33.010 14.655 33.170 17.110 ;
      RECT 35.940 14.655 36.100 17.110 ;
      RECT 38.870 14.655 39.030 17.110 ;
      RECT 41.800 14.655 41.960 17.110 ;
      RECT 61.640 14.655 61.800 21.510 ;
      RECT 63.570 14.655 63.730 21.510 ;
      RECT 85.260 14.820 85.420 17.020 ;
      RECT 86.640 14.820 86.800 17.020 ;
      RECT 102.630 14.820 102.790 17.020 ;
      RECT 104.010 14.820 104.170 17.020 ;
      RECT 59.645 15.565 59.935 15.855 ;
      RECT 65.435 15.565 65.725 15.855 ;
      RECT 59.710 15.855 59.870 21.510 ;
      RECT 65.500 15.855 65.660 21.510 ;
      RECT 58.265 16.765 58.555 17.055 ;
      RECT 60.195 16.765 60.485 17.055 ;
      RECT 62.125 16.765 62.415 17.055 ;
      RECT 64.055 16.765 64.345 17.055 ;
      RECT 83.660 17.020 86.800 17.280 ;
      RECT 87.830 17.020 88.090 17.280 ;
      RECT 89.760 17.020 90.020 17.280 ;
      RECT 91.690 17.020 91.950 17.280 ;
      RECT 93.620 17.020 93.880 17.280 ;
      RECT 95.550 17.020 95.810 17.280 ;
      RECT 97.480 17.020 97.740 17.280 ;
      RECT 99.410 17.020 99.670 17.280 ;
      RECT 101.340 17.020 101.600 17.280 ;
      RECT 102.630 17.020 109.370 17.280 ;
      RECT 58.330 17.055 58.490 21.510 ;
      RECT 60.260 17.055 60.420 21.510 ;
      RECT 62.190 17.055 62.350 21.510 ;
      RECT 64.120 17.055 64.280 21.510 ;
      RECT 83.660 17.280 83.960 20.000 ;
      RECT 87.880 17.280 88.040 17.575 ;
      RECT 89.810 17.280 89.970 18.775 ;
      RECT 91.740 17.280 91.900 18.775 ;
      RECT 93.670 17.280 93.830 17.575 ;
      RECT 95.600 17.280 95.760 17.575 ;
      RECT 97.530 17.280 97.690 18.775 ;
      RECT 99.460 17.280 99.620 18.775 ;
      RECT 101.390 17.280 101.550 17.575 ;
      RECT 109.070 17.280 109.370 20.000 ;
      RECT 34.150 17.310 34.410 17.570 ;
      RECT 37.080 17.310 37.340 17.570 ;
      RECT 40.010 17.310 40.270 17.570 ;
      RECT 42.940 17.310 43.200 17.570 ;
      RECT 56.400 17.510 56.560 21.710 ;
      RECT 57.780 17.510 57.940 21.710 ;
      RECT 66.050 17.510 66.210 21.710 ;
      RECT 67.430 17.510 67.590 21.710 ;
      RECT 34.200 17.570 34.360 17.865 ;
      RECT 37.130 17.570 37.290 17.865 ;
      RECT 40.060 17.570 40.220 17.865 ;
      RECT 42.990 17.570 43.150 17.865 ;
      RECT 87.815 17.575 88.105 17.865 ;
      RECT 93.605 17.575 93.895 17.865 ;
      RECT 95.535 17.575 95.825 17.865 ;
      RECT 101.325 17.575 101.615 17.865 ;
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
      RECT 89.745 18.775 90.035 19.065 ;
      RECT 91.675 18.775 91.965 19.065 ;
      RECT 97.465 18.775 97.755 19.065 ;
      RECT 99.395 18.775 99.685 19.065 ;
      RECT 32.945 19.665 33.235 19.955 ;
      RECT 35.875 19.665 36.165 19.955 ;
      RECT 38.805 19.665 39.095 19.955 ;
      RECT 41.735 19.665 42.025 19.955 ;
      RECT 33.010 19.955 33.170 22.410 ;
      RECT 35.940 19.955 36.100 22.410 ;
      RECT 38.870 19.955 39.030 22.410 ;
      RECT 41.800 19.955 41.960 22.410 ;
      RECT 83.660 20.000 109.370 20.300 ;
      RECT 54.800 21.710 57.940 21.970 ;
      RECT 58.970 21.710 59.230 21.970 ;
      RECT 60.900 21.710 61.160 21.970 ;
      RECT 62.830 21.710 63.090 21.970 ;
      RECT 64.760 21.710 65.020 21.970 ;
      RECT 66.050 21.710 81.190 21.970 ;
      RECT 54.800 21.970 55.100 31.410 ;
      RECT 59.020 21.970 59.180 22.265 ;
      RECT 60.950 21.970 61.110 23.465 ;
      RECT 62.880 21.970 63.040 23.465 ;
      RECT 64.810 21.970 64.970 22.265 ;
      RECT 80.890 21.970 81.190 31.410 ;
      RECT 58.955 22.265 59.245 22.555 ;
      RECT 64.745 22.265 65.035 22.555 ;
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
      RECT 60.885 23.465 61.175 23.755 ;
      RECT 62.815 23.465 63.105 23.755 ;
      RECT 35.325 23.765 35.615 24.055 ;
      RECT 38.255 23.765 38.545 24.055 ;
      RECT 41.185 23.765 41.475 24.055 ;
      RECT 44.115 23.765 44.405 24.055 ;
      RECT 35.390 24.055 35.550 27.710 ;
      RECT 38.320 24.055 38.480 27.710 ;
      RECT 41.250 24.055 41.410 27.710 ;
      RECT 44.180 24.055 44.340 27.710 ;
      RECT 61.575 24.065 61.865 24.355 ;
      RECT 63.505 24.065 63.795 24.355 ;
      RECT 61.640 24.355 61.800 31.210 ;
      RECT 63.570 24.355 63.730 31.210 ;
      RECT 32.945 24.965 33.235 25.255 ;
      RECT 35.875 24.965 36.165 25.255 ;
      RECT 38.805 24.965 39.095 25.255 ;
      RECT 41.735 24.965 42.025 25.255 ;
      RECT 33.010 25.255 33.170 27.710 ;
      RECT 35.940 25.255 36.100 27.710 ;
      RECT 38.870 25.255 39.030 27.710 ;
      RECT 41.800 25.255 41.960 27.710 ;
      RECT 59.645 25.265 59.935 25.555 ;
      RECT 65.435 25.265 65.725 25.555 ;
      RECT 59.710 25.555 59.870 31.210 ;
      RECT 65.500 25.555 65.660 31.210 ;
      RECT 58.265 26.465 58.555 26.755 ;
      RECT 60.195 26.465 60.485 26.755 ;
      RECT 62.125 26.465 62.415 26.755 ;
      RECT 64.055 26.465 64.345 26.755 ;
      RECT 58.330 26.755 58.490 31.210 ;
      RECT 60.260 26.755 60.420 31.210 ;
      RECT 62.190 26.755 62.350 31.210 ;
      RECT 64.120 26.755 64.280 31.210 ;
      RECT 56.400 27.210 56.560 31.410 ;
      RECT 57.780 27.210 57.940 31.410 ;
      RECT 66.050 27.210 66.210 31.410 ;
      RECT 67.430 27.210 67.590 31.410 ;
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
      RECT 54.800 31.410 57.940 31.670 ;
      RECT 58.970 31.410 59.230 31.670 ;
      RECT 60.900 31.410 61.160 31.670 ;
      RECT 62.830 31.410 63.090 31.670 ;
      RECT 64.760 31.410 65.020 31.670 ;
      RECT 66.050 31.410 81.190 31.670 ;
      RECT 35.875 31.465 36.165 31.755 ;
      RECT 41.185 31.465 41.475 31.755 ;
      RECT 54.800 31.670 55.100 34.390 ;
      RECT 59.020 31.670 59.180 31.965 ;
      RECT 60.950 31.670 61.110 33.165 ;
      RECT 62.880 31.670 63.040 33.165 ;
      RECT 64.810 31.670 64.970 31.965 ;
      RECT 80.890 31.670 81.190 34.390 ;
      RECT 35.940 31.755 36.100 36.610 ;
      RECT 41.250 31.755 41.410 36.610 ;
      RECT 58.955 31.965 59.245 32.255 ;
      RECT 64.745 31.965 65.035 32.255 ;
      RECT 35.325 32.665 35.615 32.955 ;
      RECT 35.390 32.955 35.550 36.610 ;
      RECT 60.885 33.165 61.175 33.455 ;
      RECT 62.815 33.165 63.105 33.455 ;
      RECT 38.805 33.265 39.095 33.555 ;
      RECT 41.735 33.265 42.025 33.555 ;
      RECT 38.870 33.555 39.030 36.610 ;
      RECT 41.800 33.555 41.960 36.610 ;
      RECT 32.945 33.865 33.235 34.155 ;
      RECT 33.010 34.155 33.170 36.610 ;
      RECT 54.800 34.390 81.190 34.690 ;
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
      RECT 0.130 88.250 64.500 88.550 ;
      RECT 66.970 88.460 86.300 88.760 ;
      RECT 0.130 88.550 0.430 91.270 ;
      RECT 64.200 88.550 64.500 91.270 ;
      RECT 66.970 88.760 67.270 91.480 ;
      RECT 86.000 88.760 86.300 91.480 ;
      RECT 13.715 89.485 14.005 89.775 ;
      RECT 23.575 89.485 23.865 89.775 ;
      RECT 33.435 89.485 33.725 89.775 ;
      RECT 43.295 89.485 43.585 89.775 ;
      RECT 53.155 89.485 53.445 89.775 ;
      RECT 71.805 89.695 72.095 89.985 ;
      RECT 73.235 89.695 73.525 89.985 ;
      RECT 13.780 89.775 13.940 91.270 ;
      RECT 23.640 89.775 23.800 91.270 ;
      RECT 33.500 89.775 33.660 91.270 ;
      RECT 43.360 89.775 43.520 91.270 ;
      RECT 53.220 89.775 53.380 91.270 ;
      RECT 71.870 89.985 72.030 91.480 ;
      RECT 73.300 89.985 73.460 91.480 ;
      RECT 8.785 90.685 9.075 90.975 ;
      RECT 18.645 90.685 18.935 90.975 ;
      RECT 28.505 90.685 28.795 90.975 ;
      RECT 38.365 90.685 38.655 90.975 ;
      RECT 48.225 90.685 48.515 90.975 ;
      RECT 70.375 90.895 70.665 91.185 ;
      RECT 74.665 90.895 74.955 91.185 ;
      RECT 8.850 90.975 9.010 91.270 ;
      RECT 18.710 90.975 18.870 91.270 ;
      RECT 28.570 90.975 28.730 91.270 ;
      RECT 38.430 90.975 38.590 91.270 ;
      RECT 48.290 90.975 48.450 91.270 ;
      RECT 70.440 91.185 70.600 91.480 ;
      RECT 74.730 91.185 74.890 91.480 ;
      RECT 0.130 91.270 6.270 91.530 ;
      RECT 8.800 91.270 9.060 91.530 ;
      RECT 13.730 91.270 13.990 91.530 ;
      RECT 18.660 91.270 18.920 91.530 ;
      RECT 23.590 91.270 23.850 91.530 ;
      RECT 28.520 91.270 28.780 91.530 ;
      RECT 33.450 91.270 33.710 91.530 ;
      RECT 38.380 91.270 38.640 91.530 ;
      RECT 43.310 91.270 43.570 91.530 ;
      RECT 48.240 91.270 48.500 91.530 ;
      RECT 53.170 91.270 53.430 91.530 ;
      RECT 55.960 91.270 64.500 91.530 ;
      RECT 66.970 91.480 69.610 91.740 ;
      RECT 70.390 91.480 70.650 91.740 ;
      RECT 71.820 91.480 72.080 91.740 ;
      RECT 73.250 91.480 73.510 91.740 ;
      RECT 74.680 91.480 74.940 91.740 ;
      RECT 75.720 91.480 86.300 91.740 ;
      RECT 0.130 91.530 0.430 96.270 ;
      RECT 1.730 91.530 1.890 92.230 ;
      RECT 6.110 91.530 6.270 92.230 ;
      RECT 55.960 91.530 56.120 92.230 ;
      RECT 60.340 91.530 60.500 92.230 ;
      RECT 64.200 91.530 64.500 96.270 ;
      RECT 6.660 91.730 6.820 93.285 ;
      RECT 11.040 91.730 11.200 92.685 ;
      RECT 11.590 91.730 11.750 93.285 ;
      RECT 15.970 91.730 16.130 93.885 ;
      RECT 16.520 91.730 16.680 93.285 ;
      RECT 20.900 91.730 21.060 93.885 ;
      RECT 21.450 91.730 21.610 93.285 ;
      RECT 25.830 91.730 25.990 92.685 ;
      RECT 26.380 91.730 26.540 93.285 ;
      RECT 30.760 91.730 30.920 92.685 ;
      RECT 31.310 91.730 31.470 93.285 ;
      RECT 35.690 91.730 35.850 93.885 ;
      RECT 36.240 91.730 36.400 93.285 ;
      RECT 40.620 91.730 40.780 93.885 ;
      RECT 41.170 91.730 41.330 93.285 ;
      RECT 45.550 91.730 45.710 92.685 ;
      RECT 46.100 91.730 46.260 93.285 ;
      RECT 50.480 91.730 50.640 92.685 ;
      RECT 51.030 91.730 51.190 93.285 ;
      RECT 55.410 91.730 55.570 93.885 ;
      RECT 66.970 91.740 67.270 101.180 ;
      RECT 68.570 91.740 68.730 95.940 ;
      RECT 69.450 91.740 69.610 95.940 ;
      RECT 75.720 91.740 75.880 95.940 ;
      RECT 76.600 91.740 76.760 95.940 ;
      RECT 86.000 91.740 86.300 101.180 ;
      RECT 70.000 91.940 70.160 96.395 ;
      RECT 70.880 91.940 71.040 97.595 ;
      RECT 71.430 91.940 71.590 96.395 ;
      RECT 72.310 91.940 72.470 98.795 ;
      RECT 72.860 91.940 73.020 96.395 ;
      RECT 73.740 91.940 73.900 98.795 ;
      RECT 74.290 91.940 74.450 96.395 ;
      RECT 75.170 91.940 75.330 97.595 ;
      RECT 10.975 92.685 11.265 92.975 ;
      RECT 25.765 92.685 26.055 92.975 ;
      RECT 30.695 92.685 30.985 92.975 ;
      RECT 45.485 92.685 45.775 92.975 ;
      RECT 50.415 92.685 50.705 92.975 ;
      RECT 6.595 93.285 6.885 93.575 ;
      RECT 11.525 93.285 11.815 93.575 ;
      RECT 16.455 93.285 16.745 93.575 ;
      RECT 21.385 93.285 21.675 93.575 ;
      RECT 26.315 93.285 26.605 93.575 ;
      RECT 31.245 93.285 31.535 93.575 ;
      RECT 36.175 93.285 36.465 93.575 ;
      RECT 41.105 93.285 41.395 93.575 ;
      RECT 46.035 93.285 46.325 93.575 ;
      RECT 50.965 93.285 51.255 93.575 ;
      RECT 15.905 93.885 16.195 94.175 ;
      RECT 20.835 93.885 21.125 94.175 ;
      RECT 35.625 93.885 35.915 94.175 ;
      RECT 40.555 93.885 40.845 94.175 ;
      RECT 55.345 93.885 55.635 94.175 ;
      RECT 13.715 94.485 14.005 94.775 ;
      RECT 23.575 94.485 23.865 94.775 ;
      RECT 33.435 94.485 33.725 94.775 ;
      RECT 43.295 94.485 43.585 94.775 ;
      RECT 53.155 94.485 53.445 94.775 ;
      RECT 13.780 94.775 13.940 96.270 ;
      RECT 23.640 94.775 23.800 96.270 ;
      RECT 33.500 94.775 33.660 96.270 ;
      RECT 43.360 94.775 43.520 96.270 ;
      RECT 53.220 94.775 53.380 96.270 ;
      RECT 8.785 95.685 9.075 95.975 ;
      RECT 18.645 95.685 18.935 95.975 ;
      RECT 28.505 95.685 28.795 95.975 ;
      RECT 38.365 95.685 38.655 95.975 ;
      RECT 48.225 95.685 48.515 95.975 ;
      RECT 8.850 95.975 9.010 96.270 ;
      RECT 18.710 95.975 18.870 96.270 ;
      RECT 28.570 95.975 28.730 96.270 ;
      RECT 38.430 95.975 38.590 96.270 ;
      RECT 48.290 95.975 48.450 96.270 ;
      RECT 0.130 96.270 6.270 96.530 ;
      RECT 8.800 96.270 9.060 96.530 ;
      RECT 13.730 96.270 13.990 96.530 ;
      RECT 18.660 96.270 18.920 96.530 ;
      RECT 23.590 96.270 23.850 96.530 ;
      RECT 28.520 96.270 28.780 96.530 ;
      RECT 33.450 96.270 33.710 96.530 ;
      RECT 38.380 96.270 38.640 96.530 ;
      RECT 43.310 96.270 43.570 96.530 ;
      RECT 48.240 96.270 48.500 96.530 ;
      RECT 53.170 96.270 53.430 96.530 ;
      RECT 55.960 96.270 64.500 96.530 ;
      RECT 69.935 96.395 70.225 96.685 ;
      RECT 71.365 96.395 71.655 96.685 ;
      RECT 72.795 96.395 73.085 96.685 ;
      RECT 74.225 96.395 74.515 96.685 ;
      RECT 0.130 96.530 0.430 100.110 ;
      RECT 1.730 96.530 1.890 97.230 ;
      RECT 6.110 96.530 6.270 97.230 ;
      RECT 55.960 96.530 56.120 97.230 ;
      RECT 60.340 96.530 60.500 97.230 ;
      RECT 64.200 96.530 64.500 100.110 ;
      RECT 6.660 96.730 6.820 98.285 ;
      RECT 11.040 96.730 11.200 97.685 ;
      RECT 11.590 96.730 11.750 98.285 ;
      RECT 15.970 96.730 16.130 98.885 ;
      RECT 16.520 96.730 16.680 98.285 ;
      RECT 20.900 96.730 21.060 98.885 ;
      RECT 21.450 96.730 21.610 98.285 ;
      RECT 25.830 96.730 25.990 97.685 ;
      RECT 26.380 96.730 26.540 98.285 ;
      RECT 30.760 96.730 30.920 97.685 ;
      RECT 31.310 96.730 31.470 98.285 ;
      RECT 35.690 96.730 35.850 98.885 ;
      RECT 36.240 96.730 36.400 98.285 ;
      RECT 40.620 96.730 40.780 98.885 ;
      RECT 41.170 96.730 41.330 98.285 ;
      RECT 45.550 96.730 45.710 97.685 ;
      RECT 46.100 96.730 46.260 98.285 ;
      RECT 50.480 96.730 50.640 97.685 ;
      RECT 51.030 96.730 51.190 98.285 ;
      RECT 55.410 96.730 55.570 98.885 ;
      RECT 88.980 96.760 104.180 97.060 ;
      RECT 88.980 97.060 89.280 115.220 ;
      RECT 103.880 97.060 104.180 115.220 ;
      RECT 70.815 97.595 71.105 97.885 ;
      RECT 75.105 97.595 75.395 97.885 ;
      RECT 10.975 97.685 11.265 97.975 ;
      RECT 25.765 97.685 26.055 97.975 ;
      RECT 30.695 97.685 30.985 97.975 ;
      RECT 45.485 97.685 45.775 97.975 ;
      RECT 50.415 97.685 50.705 97.975 ;
      RECT 90.770 97.995 91.060 98.285 ;
      RECT 6.595 98.285 6.885 98.575 ;
      RECT 11.525 98.285 11.815 98.575 ;
      RECT 16.455 98.285 16.745 98.575 ;
      RECT 21.385 98.285 21.675 98.575 ;
      RECT 26.315 98.285 26.605 98.575 ;
      RECT 31.245 98.285 31.535 98.575 ;
      RECT 36.175 98.285 36.465 98.575 ;
      RECT 41.105 98.285 41.395 98.575 ;
      RECT 46.035 98.285 46.325 98.575 ;
      RECT 50.965 98.285 51.255 98.575 ;
      RECT 90.835 98.285 90.995 98.580 ;
      RECT 90.785 98.580 91.045 98.840 ;
      RECT 72.245 98.795 72.535 99.085 ;
      RECT 73.675 98.795 73.965 99.085 ;
      RECT 15.905 98.885 16.195 99.175 ;
      RECT 20.835 98.885 21.125 99.175 ;
      RECT 35.625 98.885 35.915 99.175 ;
      RECT 40.555 98.885 40.845 99.175 ;
      RECT 55.345 98.885 55.635 99.175 ;
      RECT 90.580 99.040 90.740 101.095 ;
      RECT 91.090 99.040 91.250 100.495 ;
      RECT 71.805 99.395 72.095 99.685 ;
      RECT 73.235 99.395 73.525 99.685 ;
      RECT 71.870 99.685 72.030 101.180 ;
      RECT 73.300 99.685 73.460 101.180 ;
      RECT 0.130 100.110 64.500 100.410 ;
      RECT 91.025 100.495 91.315 100.785 ;
      RECT 70.375 100.595 70.665 100.885 ;
      RECT 74.665 100.595 74.955 100.885 ;
      RECT 70.440 100.885 70.600 101.180 ;
      RECT 74.730 100.885 74.890 101.180 ;
      RECT 90.515 101.095 90.805 101.385 ;
      RECT 66.970 101.180 69.610 101.440 ;
      RECT 70.390 101.180 70.650 101.440 ;
      RECT 71.820 101.180 72.080 101.440 ;
      RECT 73.250 101.180 73.510 101.440 ;
      RECT 74.680 101.180 74.940 101.440 ;
      RECT 75.720 101.180 86.300 101.440 ;
      RECT 66.970 101.440 67.270 109.680 ;
      RECT 68.570 101.440 68.730 105.640 ;
      RECT 69.450 101.440 69.610 105.640 ;
      RECT 75.720 101.440 75.880 105.640 ;
      RECT 76.600 101.440 76.760 105.640 ;
      RECT 86.000 101.440 86.300 109.680 ;
      RECT 70.000 101.640 70.160 106.095 ;
      RECT 70.880 101.640 71.040 107.295 ;
      RECT 71.430 101.640 71.590 106.095 ;
      RECT 72.310 101.640 72.470 108.495 ;
      RECT 72.860 101.640 73.020 106.095 ;
      RECT 73.740 101.640 73.900 108.495 ;
      RECT 74.290 101.640 74.450 106.095 ;
      RECT 75.170 101.640 75.330 107.295 ;
      RECT 92.385 101.695 92.675 101.985 ;
      RECT 92.450 101.985 92.610 103.480 ;
      RECT 106.650 102.870 118.920 103.170 ;
      RECT 90.955 102.895 91.245 103.185 ;
      RECT 106.650 103.170 106.950 115.430 ;
      RECT 118.620 103.170 118.920 115.430 ;
      RECT 91.020 103.185 91.180 103.480 ;
      RECT 90.970 103.480 91.230 103.740 ;
      RECT 92.400 103.480 92.660 103.740 ;
      RECT 90.580 103.940 90.740 105.395 ;
      RECT 91.460 103.940 91.620 106.595 ;
      RECT 92.010 103.940 92.170 105.395 ;
      RECT 92.890 103.940 93.050 107.795 ;
      RECT 108.440 104.105 108.730 104.395 ;
      RECT 108.505 104.395 108.665 104.690 ;
      RECT 108.455 104.690 108.715 104.950 ;
      RECT 108.250 105.150 108.410 106.705 ;
      RECT 108.760 105.150 108.920 106.105 ;
      RECT 90.515 105.395 90.805 105.685 ;
      RECT 91.945 105.395 92.235 105.685 ;
      RECT 69.935 106.095 70.225 106.385 ;
      RECT 71.365 106.095 71.655 106.385 ;
      RECT 72.795 106.095 73.085 106.385 ;
      RECT 74.225 106.095 74.515 106.385 ;
      RECT 108.695 106.105 108.985 106.395 ;
      RECT 91.395 106.595 91.685 106.885 ;
      RECT 108.185 106.705 108.475 106.995 ;
      RECT 70.815 107.295 71.105 107.585 ;
      RECT 75.105 107.295 75.395 107.585 ;
      RECT 108.625 107.305 108.915 107.595 ;
      RECT 108.690 107.595 108.850 107.890 ;
      RECT 92.825 107.795 93.115 108.085 ;
      RECT 108.640 107.890 108.900 108.150 ;
      RECT 108.250 108.350 108.410 109.905 ;
      RECT 109.130 108.350 109.290 109.305 ;
      RECT 93.735 108.395 94.025 108.685 ;
      RECT 72.245 108.495 72.535 108.785 ;
      RECT 73.675 108.495 73.965 108.785 ;
      RECT 93.800 108.685 93.960 108.980 ;
      RECT 93.750 108.980 94.010 109.240 ;
      RECT 72.625 109.095 72.915 109.385 ;
      RECT 75.555 109.095 75.845 109.385 ;
      RECT 109.065 109.305 109.355 109.595 ;
      RECT 72.690 109.385 72.850 109.680 ;
      RECT 75.620 109.385 75.780 109.680 ;
      RECT 90.580 109.460 90.740 110.795 ;
      RECT 97.020 109.460 97.180 110.195 ;
      RECT 66.970 109.680 71.110 109.940 ;
      RECT 72.640 109.680 72.900 109.940 ;
      RECT 75.570 109.680 75.830 109.940 ;
      RECT 77.360 109.680 86.300 109.940 ;
      RECT 108.185 109.905 108.475 110.195 ;
      RECT 66.970 109.940 67.270 114.380 ;
      RECT 68.570 109.940 68.730 112.140 ;
      RECT 70.950 109.940 71.110 112.140 ;
      RECT 77.360 109.940 77.520 112.140 ;
      RECT 79.740 109.940 79.900 112.140 ;
      RECT 86.000 109.940 86.300 114.380 ;
      RECT 71.500 110.140 71.660 113.195 ;
      RECT 73.880 110.140 74.040 112.595 ;
      RECT 74.430 110.140 74.590 113.195 ;
      RECT 76.810 110.140 76.970 112.595 ;
      RECT 96.955 110.195 97.245 110.485 ;
      RECT 109.375 110.505 109.665 110.795 ;
      RECT 112.305 110.505 112.595 110.795 ;
      RECT 90.515 110.795 90.805 111.085 ;
      RECT 109.440 110.795 109.600 111.090 ;
      RECT 112.370 110.795 112.530 111.090 ;
      RECT 109.390 111.090 109.650 111.350 ;
      RECT 112.320 111.090 112.580 111.350 ;
      RECT 93.705 111.395 93.995 111.685 ;
      RECT 108.250 111.550 108.410 113.605 ;
      RECT 110.630 111.550 110.790 113.005 ;
      RECT 111.180 111.550 111.340 113.605 ;
      RECT 113.560 111.550 113.720 114.205 ;
      RECT 93.770 111.685 93.930 111.980 ;
      RECT 93.720 111.980 93.980 112.240 ;
      RECT 90.580 112.440 90.740 113.995 ;
      RECT 96.960 112.440 97.120 113.395 ;
      RECT 73.815 112.595 74.105 112.885 ;
      RECT 76.745 112.595 77.035 112.885 ;
      RECT 110.565 113.005 110.855 113.295 ;
      RECT 71.435 113.195 71.725 113.485 ;
      RECT 74.365 113.195 74.655 113.485 ;
      RECT 96.895 113.395 97.185 113.685 ;
      RECT 108.185 113.605 108.475 113.895 ;
      RECT 111.115 113.605 111.405 113.895 ;
      RECT 72.625 113.795 72.915 114.085 ;
      RECT 75.555 113.795 75.845 114.085 ;
      RECT 90.515 113.995 90.805 114.285 ;
      RECT 72.690 114.085 72.850 114.380 ;
      RECT 75.620 114.085 75.780 114.380 ;
      RECT 113.495 114.205 113.785 114.495 ;
      RECT 66.970 114.380 71.110 114.640 ;
      RECT 72.640 114.380 72.900 114.640 ;
      RECT 75.570 114.380 75.830 114.640 ;
      RECT 77.360 114.380 86.300 114.640 ;
      RECT 66.970 114.640 67.270 119.120 ;
      RECT 68.570 114.640 68.730 116.840 ;
      RECT 70.950 114.640 71.110 116.840 ;
      RECT 77.360 114.640 77.520 116.840 ;
      RECT 79.740 114.640 79.900 116.840 ;
      RECT 86.000 114.640 86.300 119.120 ;
      RECT 71.500 114.840 71.660 117.895 ;
      RECT 73.880 114.840 74.040 117.295 ;
      RECT 74.430 114.840 74.590 117.895 ;
      RECT 76.810 114.840 76.970 117.295 ;
      RECT 88.980 115.220 104.180 115.520 ;
      RECT 106.650 115.430 118.920 115.730 ;
      RECT 73.815 117.295 74.105 117.585 ;
      RECT 76.745 117.295 77.035 117.585 ;
      RECT 71.435 117.895 71.725 118.185 ;
      RECT 74.365 117.895 74.655 118.185 ;
      RECT 66.970 119.120 86.300 119.420 ;
    LAYER Metal2 ;
      RECT 45.410 0.080 45.810 0.480 ;
      RECT 78.260 0.080 78.660 0.480 ;
      RECT 23.610 0.290 24.010 0.690 ;
      RECT 107.640 0.290 108.040 0.690 ;
      RECT 38.250 1.360 49.960 1.660 ;
      RECT 64.570 1.360 79.810 1.660 ;
      RECT 21.830 1.570 27.560 1.870 ;
      RECT 94.290 1.570 107.390 1.870 ;
      RECT 59.260 1.960 78.610 2.260 ;
      RECT 35.870 2.560 50.560 2.860 ;
      RECT 61.640 2.560 79.210 2.860 ;
      RECT 18.900 2.770 25.160 3.070 ;
      RECT 92.360 2.770 106.190 3.070 ;
      RECT 32.940 3.160 45.760 3.460 ;
      RECT 35.320 3.760 46.360 4.060 ;
      RECT 10.110 3.970 26.360 4.270 ;
      RECT 90.430 3.970 106.790 4.270 ;
      RECT 87.120 4.570 107.990 4.870 ;
      RECT 7.180 5.170 24.560 5.470 ;
      RECT 88.500 5.170 105.590 5.470 ;
      RECT 1.870 5.770 23.960 6.070 ;
      RECT 60.450 6.060 77.410 6.360 ;
      RECT 4.250 6.370 26.960 6.670 ;
      RECT 34.130 7.260 46.360 7.560 ;
      RECT 63.380 7.260 78.010 7.560 ;
      RECT 35.320 7.860 49.960 8.160 ;
      RECT 61.640 7.860 79.810 8.160 ;
      RECT 62.190 8.460 78.610 8.760 ;
      RECT 87.810 8.670 105.590 8.970 ;
      RECT 32.940 9.060 50.560 9.360 ;
      RECT 59.260 9.060 79.210 9.360 ;
      RECT 3.060 9.870 26.960 10.170 ;
      RECT 91.670 9.870 106.190 10.170 ;
      RECT 1.870 10.470 23.960 10.770 ;
      RECT 94.290 10.470 105.590 10.770 ;
      RECT 22.310 11.070 25.760 11.370 ;
      RECT 92.360 11.670 107.390 11.970 ;
      RECT 34.130 12.560 46.360 12.860 ;
      RECT 60.450 12.560 78.010 12.860 ;
      RECT 12.090 12.870 26.360 13.170 ;
      RECT 90.430 12.870 106.190 13.170 ;
      RECT 35.320 13.160 49.960 13.460 ;
      RECT 87.120 13.470 107.990 13.770 ;
      RECT 63.380 13.760 77.410 14.060 ;
      RECT 88.500 14.070 106.790 14.370 ;
      RECT 32.940 14.360 50.560 14.660 ;
      RECT 61.570 14.360 76.810 14.660 ;
      RECT 59.640 15.560 76.210 15.860 ;
      RECT 58.260 16.760 79.810 17.060 ;
      RECT 87.810 17.570 105.590 17.870 ;
      RECT 34.130 17.860 46.360 18.160 ;
      RECT 35.320 18.460 49.960 18.760 ;
      RECT 89.740 18.770 106.190 19.070 ;
      RECT 32.940 19.660 50.560 19.960 ;
      RECT 58.950 22.260 75.010 22.560 ;
      RECT 34.130 23.160 46.360 23.460 ;
      RECT 60.880 23.460 75.610 23.760 ;
      RECT 35.320 23.760 49.960 24.060 ;
      RECT 61.570 24.060 76.210 24.360 ;
      RECT 32.940 24.960 50.560 25.260 ;
      RECT 59.640 25.260 76.810 25.560 ;
      RECT 58.260 26.460 79.810 26.760 ;
      RECT 34.130 28.460 46.360 28.760 ;
      RECT 44.110 29.060 47.560 29.360 ;
      RECT 38.250 30.260 48.160 30.560 ;
      RECT 35.870 31.460 51.160 31.760 ;
      RECT 58.950 31.960 75.610 32.260 ;
      RECT 35.320 32.660 49.960 32.960 ;
      RECT 60.880 33.160 75.010 33.460 ;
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
      RECT 13.710 89.480 61.920 89.780 ;
      RECT 71.800 89.690 81.320 89.990 ;
      RECT 8.780 90.680 62.520 90.980 ;
      RECT 70.370 90.890 81.920 91.190 ;
      RECT 10.970 92.680 61.920 92.980 ;
      RECT 6.590 93.280 63.120 93.580 ;
      RECT 15.900 93.880 62.520 94.180 ;
      RECT 13.710 94.480 62.520 94.780 ;
      RECT 8.780 95.680 61.920 95.980 ;
      RECT 69.930 96.390 84.920 96.690 ;
      RECT 70.810 97.590 83.120 97.890 ;
      RECT 10.970 97.680 62.520 97.980 ;
      RECT 90.765 97.990 102.200 98.290 ;
      RECT 6.590 98.280 63.120 98.580 ;
      RECT 72.240 98.790 82.520 99.090 ;
      RECT 15.900 98.880 61.920 99.180 ;
      RECT 71.800 99.390 81.920 99.690 ;
      RECT 62.770 100.060 63.170 100.460 ;
      RECT 91.020 100.490 100.400 100.790 ;
      RECT 70.370 100.590 81.320 100.890 ;
      RECT 90.510 101.090 98.600 101.390 ;
      RECT 92.380 101.690 99.200 101.990 ;
      RECT 90.950 102.890 99.800 103.190 ;
      RECT 108.435 104.100 117.540 104.400 ;
      RECT 90.510 105.390 102.800 105.690 ;
      RECT 69.930 106.090 84.920 106.390 ;
      RECT 108.690 106.100 115.740 106.400 ;
      RECT 91.390 106.590 101.000 106.890 ;
      RECT 108.180 106.700 115.140 107.000 ;
      RECT 70.810 107.290 82.520 107.590 ;
      RECT 108.620 107.300 116.940 107.600 ;
      RECT 92.820 107.790 101.600 108.090 ;
      RECT 93.730 108.390 101.000 108.690 ;
      RECT 72.240 108.490 83.120 108.790 ;
      RECT 72.620 109.090 83.720 109.390 ;
      RECT 109.060 109.300 117.540 109.600 ;
      RECT 108.180 109.900 115.140 110.200 ;
      RECT 96.950 110.190 102.200 110.490 ;
      RECT 109.370 110.500 116.340 110.800 ;
      RECT 90.510 110.790 98.600 111.090 ;
      RECT 93.700 111.390 101.000 111.690 ;
      RECT 73.810 112.590 84.920 112.890 ;
      RECT 110.560 113.000 116.340 113.300 ;
      RECT 71.430 113.190 84.320 113.490 ;
      RECT 96.890 113.390 102.800 113.690 ;
      RECT 108.180 113.600 115.140 113.900 ;
      RECT 72.620 113.790 83.720 114.090 ;
      RECT 90.510 113.990 98.600 114.290 ;
      RECT 113.490 114.200 116.940 114.500 ;
      RECT 98.250 115.170 98.650 115.570 ;
      RECT 114.790 115.380 115.190 115.780 ;
      RECT 73.810 117.290 84.920 117.590 ;
      RECT 71.430 117.890 84.320 118.190 ;
      RECT 83.970 119.070 84.370 119.470 ;
    LAYER Metal3 ;
      RECT 45.460 0.130 45.760 78.120 ;
      RECT 78.310 0.130 78.610 78.120 ;
      RECT 23.660 0.340 23.960 76.920 ;
      RECT 107.690 0.340 107.990 76.920 ;
      RECT 49.660 1.360 49.960 65.660 ;
      RECT 79.510 1.360 79.810 33.760 ;
      RECT 27.260 1.570 27.560 70.420 ;
      RECT 107.090 1.570 107.390 82.320 ;
      RECT 50.260 2.560 50.560 65.660 ;
      RECT 78.910 2.560 79.210 33.760 ;
      RECT 24.860 2.770 25.160 72.820 ;
      RECT 105.890 2.770 106.190 81.120 ;
      RECT 46.060 3.760 46.360 71.620 ;
      RECT 26.060 3.970 26.360 68.020 ;
      RECT 106.490 3.970 106.790 83.520 ;
      RECT 24.260 5.170 24.560 71.620 ;
      RECT 105.290 5.170 105.590 79.920 ;
      RECT 77.110 6.060 77.410 84.720 ;
      RECT 26.660 6.370 26.960 69.220 ;
      RECT 77.710 7.260 78.010 87.120 ;
      RECT 25.460 11.070 25.760 74.020 ;
      RECT 76.510 14.360 76.810 81.120 ;
      RECT 75.910 15.560 76.210 79.920 ;
      RECT 74.710 22.260 75.010 76.320 ;
      RECT 75.310 23.460 75.610 77.520 ;
      RECT 47.260 29.060 47.560 74.020 ;
      RECT 47.860 30.260 48.160 84.720 ;
      RECT 50.860 31.460 51.160 65.660 ;
      RECT 49.060 38.560 49.360 87.120 ;
      RECT 48.460 40.360 48.760 85.920 ;
      RECT 46.660 48.060 46.960 72.820 ;
      RECT 81.020 76.020 81.320 100.890 ;
      RECT 84.020 76.620 84.320 119.420 ;
      RECT 98.300 76.620 98.600 115.520 ;
      RECT 81.620 77.220 81.920 99.690 ;
      RECT 62.820 77.820 63.120 100.410 ;
      RECT 114.840 77.820 115.140 115.730 ;
      RECT 115.440 78.420 115.740 106.400 ;
      RECT 62.220 82.020 62.520 97.980 ;
      RECT 82.220 82.020 82.520 107.590 ;
      RECT 98.900 82.020 99.200 101.990 ;
      RECT 61.620 83.220 61.920 99.180 ;
      RECT 82.820 83.220 83.120 108.790 ;
      RECT 99.500 83.220 99.800 103.190 ;
      RECT 83.420 85.620 83.720 114.090 ;
      RECT 101.900 89.120 102.200 110.490 ;
      RECT 117.240 89.120 117.540 109.600 ;
      RECT 84.620 89.390 84.920 117.590 ;
      RECT 101.300 90.320 101.600 108.090 ;
      RECT 116.640 90.320 116.940 114.500 ;
      RECT 100.700 91.520 101.000 111.690 ;
      RECT 116.040 91.520 116.340 113.300 ;
      RECT 100.100 92.720 100.400 100.790 ;
      RECT 102.500 97.690 102.800 113.690 ;
    LAYER Metal4 ;
      RECT 26.060 67.720 48.160 68.020 ;
      RECT 23.660 68.320 25.660 68.620 ;
      RECT 26.660 68.920 48.760 69.220 ;
      RECT 45.460 69.520 47.460 69.820 ;
      RECT 27.260 70.120 49.360 70.420 ;
      RECT 24.260 71.320 46.360 71.620 ;
      RECT 24.860 72.520 46.960 72.820 ;
      RECT 25.460 73.720 47.560 74.020 ;
      RECT 76.710 76.020 81.320 76.320 ;
      RECT 25.660 76.620 107.990 76.920 ;
      RECT 77.310 77.220 81.920 77.520 ;
      RECT 47.460 77.820 115.140 78.120 ;
      RECT 75.910 79.620 105.590 79.920 ;
      RECT 76.510 80.820 106.190 81.120 ;
      RECT 62.220 82.020 107.390 82.320 ;
      RECT 61.620 83.220 106.790 83.520 ;
      RECT 47.860 84.420 77.410 84.720 ;
      RECT 48.460 85.620 83.720 85.920 ;
      RECT 49.060 86.820 78.010 87.120 ;
      RECT 101.900 89.120 117.540 89.420 ;
      RECT 101.300 90.320 116.940 90.620 ;
      RECT 100.700 91.520 116.340 91.820 ;
      RECT 100.100 92.720 115.740 93.020 ;
      RECT 114.840 93.320 116.840 93.620 ;
      RECT 98.900 93.920 100.900 94.220 ;
      RECT 98.300 94.520 100.300 94.820 ;
      RECT 99.500 95.120 101.500 95.420 ;
  END
END comparator

END LIBRARY
