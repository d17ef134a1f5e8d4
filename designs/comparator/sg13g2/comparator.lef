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
  SIZE 106.090 BY 79.560 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 9.660 36.420 11.660 36.720 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 26.200 37.620 28.200 37.920 ;
    END
  END VSS
  PIN INP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 75.190 35.820 77.190 36.120 ;
    END
  END INP
  PIN INN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 75.790 37.020 77.790 37.320 ;
    END
  END INN
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 26.800 38.220 28.800 38.520 ;
    END
  END OUT
  OBS
    LAYER Metal1 ;
      RECT 0.130 0.130 64.500 0.430 ;
      RECT 66.760 0.130 93.150 0.430 ;
      RECT 0.130 0.430 0.430 4.010 ;
      RECT 64.200 0.430 64.500 4.010 ;
      RECT 66.760 0.430 67.060 5.510 ;
      RECT 92.850 0.430 93.150 5.510 ;
      RECT 15.905 1.365 16.195 1.655 ;
      RECT 20.835 1.365 21.125 1.655 ;
      RECT 35.625 1.365 35.915 1.655 ;
      RECT 40.555 1.365 40.845 1.655 ;
      RECT 55.345 1.365 55.635 1.655 ;
      RECT 76.535 1.365 76.825 1.655 ;
      RECT 79.465 1.365 79.755 1.655 ;
      RECT 15.970 1.655 16.130 3.810 ;
      RECT 20.900 1.655 21.060 3.810 ;
      RECT 35.690 1.655 35.850 3.810 ;
      RECT 40.620 1.655 40.780 3.810 ;
      RECT 55.410 1.655 55.570 3.810 ;
      RECT 76.600 1.655 76.760 5.310 ;
      RECT 79.530 1.655 79.690 5.310 ;
      RECT 6.595 1.965 6.885 2.255 ;
      RECT 11.525 1.965 11.815 2.255 ;
      RECT 16.455 1.965 16.745 2.255 ;
      RECT 21.385 1.965 21.675 2.255 ;
      RECT 26.315 1.965 26.605 2.255 ;
      RECT 31.245 1.965 31.535 2.255 ;
      RECT 36.175 1.965 36.465 2.255 ;
      RECT 41.105 1.965 41.395 2.255 ;
      RECT 46.035 1.965 46.325 2.255 ;
      RECT 50.965 1.965 51.255 2.255 ;
      RECT 71.225 1.965 71.515 2.255 ;
      RECT 80.015 1.965 80.305 2.255 ;
      RECT 6.660 2.255 6.820 3.810 ;
      RECT 11.590 2.255 11.750 3.810 ;
      RECT 16.520 2.255 16.680 3.810 ;
      RECT 21.450 2.255 21.610 3.810 ;
      RECT 26.380 2.255 26.540 3.810 ;
      RECT 31.310 2.255 31.470 3.810 ;
      RECT 36.240 2.255 36.400 3.810 ;
      RECT 41.170 2.255 41.330 3.810 ;
      RECT 46.100 2.255 46.260 3.810 ;
      RECT 51.030 2.255 51.190 3.810 ;
      RECT 71.290 2.255 71.450 5.310 ;
      RECT 80.080 2.255 80.240 5.310 ;
      RECT 10.975 2.565 11.265 2.855 ;
      RECT 25.765 2.565 26.055 2.855 ;
      RECT 30.695 2.565 30.985 2.855 ;
      RECT 45.485 2.565 45.775 2.855 ;
      RECT 50.415 2.565 50.705 2.855 ;
      RECT 73.605 2.565 73.895 2.855 ;
      RECT 74.155 2.565 74.445 2.855 ;
      RECT 77.085 2.565 77.375 2.855 ;
      RECT 82.395 2.565 82.685 2.855 ;
      RECT 11.040 2.855 11.200 3.810 ;
      RECT 25.830 2.855 25.990 3.810 ;
      RECT 30.760 2.855 30.920 3.810 ;
      RECT 45.550 2.855 45.710 3.810 ;
      RECT 50.480 2.855 50.640 3.810 ;
      RECT 73.670 2.855 73.830 5.310 ;
      RECT 74.220 2.855 74.380 5.310 ;
      RECT 77.150 2.855 77.310 5.310 ;
      RECT 82.460 2.855 82.620 5.310 ;
      RECT 1.730 3.310 1.890 4.010 ;
      RECT 6.110 3.310 6.270 4.010 ;
      RECT 55.960 3.310 56.120 4.010 ;
      RECT 60.340 3.310 60.500 4.010 ;
      RECT 68.360 3.310 68.520 5.510 ;
      RECT 70.740 3.310 70.900 5.510 ;
      RECT 83.010 3.310 83.170 5.510 ;
      RECT 85.390 3.310 85.550 5.510 ;
      RECT 0.130 4.010 6.270 4.270 ;
      RECT 8.800 4.010 9.060 4.270 ;
      RECT 13.730 4.010 13.990 4.270 ;
      RECT 18.660 4.010 18.920 4.270 ;
      RECT 23.590 4.010 23.850 4.270 ;
      RECT 28.520 4.010 28.780 4.270 ;
      RECT 33.450 4.010 33.710 4.270 ;
      RECT 38.380 4.010 38.640 4.270 ;
      RECT 43.310 4.010 43.570 4.270 ;
      RECT 48.240 4.010 48.500 4.270 ;
      RECT 53.170 4.010 53.430 4.270 ;
      RECT 55.960 4.010 64.500 4.270 ;
      RECT 0.130 4.270 0.430 9.010 ;
      RECT 8.850 4.270 9.010 4.565 ;
      RECT 13.780 4.270 13.940 5.765 ;
      RECT 18.710 4.270 18.870 4.565 ;
      RECT 23.640 4.270 23.800 5.765 ;
      RECT 28.570 4.270 28.730 4.565 ;
      RECT 33.500 4.270 33.660 5.765 ;
      RECT 38.430 4.270 38.590 4.565 ;
      RECT 43.360 4.270 43.520 5.765 ;
      RECT 48.290 4.270 48.450 4.565 ;
      RECT 53.220 4.270 53.380 5.765 ;
      RECT 64.200 4.270 64.500 9.010 ;
      RECT 8.785 4.565 9.075 4.855 ;
      RECT 18.645 4.565 18.935 4.855 ;
      RECT 28.505 4.565 28.795 4.855 ;
      RECT 38.365 4.565 38.655 4.855 ;
      RECT 48.225 4.565 48.515 4.855 ;
      RECT 66.760 5.510 70.900 5.770 ;
      RECT 72.430 5.510 72.690 5.770 ;
      RECT 75.360 5.510 75.620 5.770 ;
      RECT 78.290 5.510 78.550 5.770 ;
      RECT 81.220 5.510 81.480 5.770 ;
      RECT 83.010 5.510 93.150 5.770 ;
      RECT 13.715 5.765 14.005 6.055 ;
      RECT 23.575 5.765 23.865 6.055 ;
      RECT 33.435 5.765 33.725 6.055 ;
      RECT 43.295 5.765 43.585 6.055 ;
      RECT 53.155 5.765 53.445 6.055 ;
      RECT 66.760 5.770 67.060 12.010 ;
      RECT 72.480 5.770 72.640 6.065 ;
      RECT 75.410 5.770 75.570 7.265 ;
      RECT 78.340 5.770 78.500 7.265 ;
      RECT 81.270 5.770 81.430 6.065 ;
      RECT 92.850 5.770 93.150 12.010 ;
      RECT 72.415 6.065 72.705 6.355 ;
      RECT 81.205 6.065 81.495 6.355 ;
      RECT 15.905 6.365 16.195 6.655 ;
      RECT 20.835 6.365 21.125 6.655 ;
      RECT 35.625 6.365 35.915 6.655 ;
      RECT 40.555 6.365 40.845 6.655 ;
      RECT 55.345 6.365 55.635 6.655 ;
      RECT 15.970 6.655 16.130 8.810 ;
      RECT 20.900 6.655 21.060 8.810 ;
      RECT 35.690 6.655 35.850 8.810 ;
      RECT 40.620 6.655 40.780 8.810 ;
      RECT 55.410 6.655 55.570 8.810 ;
      RECT 6.595 6.965 6.885 7.255 ;
      RECT 11.525 6.965 11.815 7.255 ;
      RECT 16.455 6.965 16.745 7.255 ;
      RECT 21.385 6.965 21.675 7.255 ;
      RECT 26.315 6.965 26.605 7.255 ;
      RECT 31.245 6.965 31.535 7.255 ;
      RECT 36.175 6.965 36.465 7.255 ;
      RECT 41.105 6.965 41.395 7.255 ;
      RECT 46.035 6.965 46.325 7.255 ;
      RECT 50.965 6.965 51.255 7.255 ;
      RECT 6.660 7.255 6.820 8.810 ;
      RECT 11.590 7.255 11.750 8.810 ;
      RECT 16.520 7.255 16.680 8.810 ;
      RECT 21.450 7.255 21.610 8.810 ;
      RECT 26.380 7.255 26.540 8.810 ;
      RECT 31.310 7.255 31.470 8.810 ;
      RECT 36.240 7.255 36.400 8.810 ;
      RECT 41.170 7.255 41.330 8.810 ;
      RECT 46.100 7.255 46.260 8.810 ;
      RECT 51.030 7.255 51.190 8.810 ;
      RECT 75.345 7.265 75.635 7.555 ;
      RECT 78.275 7.265 78.565 7.555 ;
      RECT 10.975 7.565 11.265 7.855 ;
      RECT 25.765 7.565 26.055 7.855 ;
      RECT 30.695 7.565 30.985 7.855 ;
      RECT 45.485 7.565 45.775 7.855 ;
      RECT 50.415 7.565 50.705 7.855 ;
      RECT 11.040 7.855 11.200 8.810 ;
      RECT 25.830 7.855 25.990 8.810 ;
      RECT 30.760 7.855 30.920 8.810 ;
      RECT 45.550 7.855 45.710 8.810 ;
      RECT 50.480 7.855 50.640 8.810 ;
      RECT 73.605 7.865 73.895 8.155 ;
      RECT 82.395 7.865 82.685 8.155 ;
      RECT 73.670 8.155 73.830 11.810 ;
      RECT 82.460 8.155 82.620 11.810 ;
      RECT 1.730 8.310 1.890 9.010 ;
      RECT 6.110 8.310 6.270 9.010 ;
      RECT 55.960 8.310 56.120 9.010 ;
      RECT 60.340 8.310 60.500 9.010 ;
      RECT 74.155 8.465 74.445 8.755 ;
      RECT 77.085 8.465 77.375 8.755 ;
      RECT 74.220 8.755 74.380 11.810 ;
      RECT 77.150 8.755 77.310 11.810 ;
      RECT 0.130 9.010 6.270 9.270 ;
      RECT 8.800 9.010 9.060 9.270 ;
      RECT 13.730 9.010 13.990 9.270 ;
      RECT 18.660 9.010 18.920 9.270 ;
      RECT 23.590 9.010 23.850 9.270 ;
      RECT 28.520 9.010 28.780 9.270 ;
      RECT 33.450 9.010 33.710 9.270 ;
      RECT 38.380 9.010 38.640 9.270 ;
      RECT 43.310 9.010 43.570 9.270 ;
      RECT 48.240 9.010 48.500 9.270 ;
      RECT 53.170 9.010 53.430 9.270 ;
      RECT 55.960 9.010 64.500 9.270 ;
      RECT 71.225 9.065 71.515 9.355 ;
      RECT 76.535 9.065 76.825 9.355 ;
      RECT 79.465 9.065 79.755 9.355 ;
      RECT 80.015 9.065 80.305 9.355 ;
      RECT 0.130 9.270 0.430 11.990 ;
      RECT 8.850 9.270 9.010 9.565 ;
      RECT 13.780 9.270 13.940 10.765 ;
      RECT 18.710 9.270 18.870 9.565 ;
      RECT 23.640 9.270 23.800 10.765 ;
      RECT 28.570 9.270 28.730 9.565 ;
      RECT 33.500 9.270 33.660 10.765 ;
      RECT 38.430 9.270 38.590 9.565 ;
      RECT 43.360 9.270 43.520 10.765 ;
      RECT 48.290 9.270 48.450 9.565 ;
      RECT 53.220 9.270 53.380 10.765 ;
      RECT 64.200 9.270 64.500 11.990 ;
      RECT 71.290 9.355 71.450 11.810 ;
      RECT 76.600 9.355 76.760 11.810 ;
      RECT 79.530 9.355 79.690 11.810 ;
      RECT 80.080 9.355 80.240 11.810 ;
      RECT 8.785 9.565 9.075 9.855 ;
      RECT 18.645 9.565 18.935 9.855 ;
      RECT 28.505 9.565 28.795 9.855 ;
      RECT 38.365 9.565 38.655 9.855 ;
      RECT 48.225 9.565 48.515 9.855 ;
      RECT 68.360 9.810 68.520 12.010 ;
      RECT 70.740 9.810 70.900 12.010 ;
      RECT 83.010 9.810 83.170 12.010 ;
      RECT 85.390 9.810 85.550 12.010 ;
      RECT 13.715 10.765 14.005 11.055 ;
      RECT 23.575 10.765 23.865 11.055 ;
      RECT 33.435 10.765 33.725 11.055 ;
      RECT 43.295 10.765 43.585 11.055 ;
      RECT 53.155 10.765 53.445 11.055 ;
      RECT 0.130 11.990 64.500 12.290 ;
      RECT 66.760 12.010 70.900 12.270 ;
      RECT 72.430 12.010 72.690 12.270 ;
      RECT 75.360 12.010 75.620 12.270 ;
      RECT 78.290 12.010 78.550 12.270 ;
      RECT 81.220 12.010 81.480 12.270 ;
      RECT 83.010 12.010 93.150 12.270 ;
      RECT 66.760 12.270 67.060 21.710 ;
      RECT 72.480 12.270 72.640 12.565 ;
      RECT 75.410 12.270 75.570 13.765 ;
      RECT 78.340 12.270 78.500 13.765 ;
      RECT 81.270 12.270 81.430 12.565 ;
      RECT 92.850 12.270 93.150 21.710 ;
      RECT 72.415 12.565 72.705 12.855 ;
      RECT 81.205 12.565 81.495 12.855 ;
      RECT 75.345 13.765 75.635 14.055 ;
      RECT 78.275 13.765 78.565 14.055 ;
      RECT 73.535 14.365 73.825 14.655 ;
      RECT 75.465 14.365 75.755 14.655 ;
      RECT 73.600 14.655 73.760 21.510 ;
      RECT 75.530 14.655 75.690 21.510 ;
      RECT 71.605 15.565 71.895 15.855 ;
      RECT 77.395 15.565 77.685 15.855 ;
      RECT 71.670 15.855 71.830 21.510 ;
      RECT 77.460 15.855 77.620 21.510 ;
      RECT 70.225 16.765 70.515 17.055 ;
      RECT 72.155 16.765 72.445 17.055 ;
      RECT 74.085 16.765 74.375 17.055 ;
      RECT 76.015 16.765 76.305 17.055 ;
      RECT 70.290 17.055 70.450 21.510 ;
      RECT 72.220 17.055 72.380 21.510 ;
      RECT 74.150 17.055 74.310 21.510 ;
      RECT 76.080 17.055 76.240 21.510 ;
      RECT 68.360 17.510 68.520 21.710 ;
      RECT 69.740 17.510 69.900 21.710 ;
      RECT 78.010 17.510 78.170 21.710 ;
      RECT 79.390 17.510 79.550 21.710 ;
      RECT 66.760 21.710 69.900 21.970 ;
      RECT 70.930 21.710 71.190 21.970 ;
      RECT 72.860 21.710 73.120 21.970 ;
      RECT 74.790 21.710 75.050 21.970 ;
      RECT 76.720 21.710 76.980 21.970 ;
      RECT 78.010 21.710 93.150 21.970 ;
      RECT 66.760 21.970 67.060 31.410 ;
      RECT 70.980 21.970 71.140 22.265 ;
      RECT 72.910 21.970 73.070 23.465 ;
      RECT 74.840 21.970 75.000 23.465 ;
      RECT 76.770 21.970 76.930 22.265 ;
      RECT 92.850 21.970 93.150 31.410 ;
      RECT 70.915 22.265 71.205 22.555 ;
      RECT 76.705 22.265 76.995 22.555 ;
      RECT 72.845 23.465 73.135 23.755 ;
      RECT 74.775 23.465 75.065 23.755 ;
      RECT 73.535 24.065 73.825 24.355 ;
      RECT 75.465 24.065 75.755 24.355 ;
      RECT 73.600 24.355 73.760 31.210 ;
      RECT 75.530 24.355 75.690 31.210 ;
      RECT 71.605 25.265 71.895 25.555 ;
      RECT 77.395 25.265 77.685 25.555 ;
      RECT 71.670 25.555 71.830 31.210 ;
      RECT 77.460 25.555 77.620 31.210 ;
      RECT 70.225 26.465 70.515 26.755 ;
      RECT 72.155 26.465 72.445 26.755 ;
      RECT 74.085 26.465 74.375 26.755 ;
      RECT 76.015 26.465 76.305 26.755 ;
      RECT 70.290 26.755 70.450 31.210 ;
      RECT 72.220 26.755 72.380 31.210 ;
      RECT 74.150 26.755 74.310 31.210 ;
      RECT 76.080 26.755 76.240 31.210 ;
      RECT 68.360 27.210 68.520 31.410 ;
      RECT 69.740 27.210 69.900 31.410 ;
      RECT 78.010 27.210 78.170 31.410 ;
      RECT 79.390 27.210 79.550 31.410 ;
      RECT 66.760 31.410 69.900 31.670 ;
      RECT 70.930 31.410 71.190 31.670 ;
      RECT 72.860 31.410 73.120 31.670 ;
      RECT 74.790 31.410 75.050 31.670 ;
      RECT 76.720 31.410 76.980 31.670 ;
      RECT 78.010 31.410 93.150 31.670 ;
      RECT 66.760 31.670 67.060 34.390 ;
      RECT 70.980 31.670 71.140 31.965 ;
      RECT 72.910 31.670 73.070 33.165 ;
      RECT 74.840 31.670 75.000 33.165 ;
      RECT 76.770 31.670 76.930 31.965 ;
      RECT 92.850 31.670 93.150 34.390 ;
      RECT 70.915 31.965 71.205 32.255 ;
      RECT 76.705 31.965 76.995 32.255 ;
      RECT 72.845 33.165 73.135 33.455 ;
      RECT 74.775 33.165 75.065 33.455 ;
      RECT 66.760 34.390 93.150 34.690 ;
      RECT 32.750 48.260 58.460 48.560 ;
      RECT 61.140 48.260 80.470 48.560 ;
      RECT 83.150 48.260 105.750 48.560 ;
      RECT 32.750 48.560 33.050 51.280 ;
      RECT 58.160 48.560 58.460 51.280 ;
      RECT 61.140 48.560 61.440 51.280 ;
      RECT 80.170 48.560 80.470 51.280 ;
      RECT 83.150 48.560 83.450 53.810 ;
      RECT 105.450 48.560 105.750 53.810 ;
      RECT 85.275 49.170 85.565 49.510 ;
      RECT 88.205 49.170 88.495 49.510 ;
      RECT 91.135 49.170 91.425 49.510 ;
      RECT 94.065 49.170 94.355 49.510 ;
      RECT 96.995 49.170 97.285 49.510 ;
      RECT 99.925 49.170 100.215 49.510 ;
      RECT 102.855 49.170 103.145 49.510 ;
      RECT 38.835 49.495 39.125 49.785 ;
      RECT 40.765 49.495 41.055 49.785 ;
      RECT 46.555 49.495 46.845 49.785 ;
      RECT 48.485 49.495 48.775 49.785 ;
      RECT 65.975 49.495 66.265 49.785 ;
      RECT 67.405 49.495 67.695 49.785 ;
      RECT 84.150 49.670 84.310 49.825 ;
      RECT 86.530 49.670 86.690 50.425 ;
      RECT 87.080 49.670 87.240 49.825 ;
      RECT 89.460 49.670 89.620 51.025 ;
      RECT 90.010 49.670 90.170 49.825 ;
      RECT 92.390 49.670 92.550 51.625 ;
      RECT 92.940 49.670 93.100 49.825 ;
      RECT 95.320 49.670 95.480 51.625 ;
      RECT 95.870 49.670 96.030 49.825 ;
      RECT 98.250 49.670 98.410 51.625 ;
      RECT 98.800 49.670 98.960 49.825 ;
      RECT 101.180 49.670 101.340 50.425 ;
      RECT 101.730 49.670 101.890 49.825 ;
      RECT 104.110 49.670 104.270 51.025 ;
      RECT 38.900 49.785 39.060 51.280 ;
      RECT 40.830 49.785 40.990 51.280 ;
      RECT 46.620 49.785 46.780 51.280 ;
      RECT 48.550 49.785 48.710 51.280 ;
      RECT 66.040 49.785 66.200 51.280 ;
      RECT 67.470 49.785 67.630 51.280 ;
      RECT 84.085 49.825 84.375 50.115 ;
      RECT 87.015 49.825 87.305 50.115 ;
      RECT 89.945 49.825 90.235 50.115 ;
      RECT 92.875 49.825 93.165 50.115 ;
      RECT 95.805 49.825 96.095 50.115 ;
      RECT 98.735 49.825 99.025 50.115 ;
      RECT 101.665 49.825 101.955 50.115 ;
      RECT 84.150 50.115 84.310 51.670 ;
      RECT 87.080 50.115 87.240 51.670 ;
      RECT 90.010 50.115 90.170 51.670 ;
      RECT 92.940 50.115 93.100 51.670 ;
      RECT 95.870 50.115 96.030 51.670 ;
      RECT 98.800 50.115 98.960 51.670 ;
      RECT 101.730 50.115 101.890 51.670 ;
      RECT 86.465 50.425 86.755 50.715 ;
      RECT 101.115 50.425 101.405 50.715 ;
      RECT 36.905 50.695 37.195 50.985 ;
      RECT 42.695 50.695 42.985 50.985 ;
      RECT 44.625 50.695 44.915 50.985 ;
      RECT 50.415 50.695 50.705 50.985 ;
      RECT 64.545 50.695 64.835 50.985 ;
      RECT 68.835 50.695 69.125 50.985 ;
      RECT 86.530 50.715 86.690 51.670 ;
      RECT 101.180 50.715 101.340 51.670 ;
      RECT 36.970 50.985 37.130 51.280 ;
      RECT 42.760 50.985 42.920 51.280 ;
      RECT 44.690 50.985 44.850 51.280 ;
      RECT 50.480 50.985 50.640 51.280 ;
      RECT 64.610 50.985 64.770 51.280 ;
      RECT 68.900 50.985 69.060 51.280 ;
      RECT 89.395 51.025 89.685 51.315 ;
      RECT 104.045 51.025 104.335 51.315 ;
      RECT 32.750 51.280 35.890 51.540 ;
      RECT 36.920 51.280 37.180 51.540 ;
      RECT 38.850 51.280 39.110 51.540 ;
      RECT 40.780 51.280 41.040 51.540 ;
      RECT 42.710 51.280 42.970 51.540 ;
      RECT 44.640 51.280 44.900 51.540 ;
      RECT 46.570 51.280 46.830 51.540 ;
      RECT 48.500 51.280 48.760 51.540 ;
      RECT 50.430 51.280 50.690 51.540 ;
      RECT 51.720 51.280 58.460 51.540 ;
      RECT 61.140 51.280 63.780 51.540 ;
      RECT 64.560 51.280 64.820 51.540 ;
      RECT 65.990 51.280 66.250 51.540 ;
      RECT 67.420 51.280 67.680 51.540 ;
      RECT 68.850 51.280 69.110 51.540 ;
      RECT 69.890 51.280 80.470 51.540 ;
      RECT 89.460 51.315 89.620 51.670 ;
      RECT 104.110 51.315 104.270 51.670 ;
      RECT 32.750 51.540 33.050 60.180 ;
      RECT 34.350 51.540 34.510 53.740 ;
      RECT 35.730 51.540 35.890 53.740 ;
      RECT 51.720 51.540 51.880 53.740 ;
      RECT 53.100 51.540 53.260 53.740 ;
      RECT 58.160 51.540 58.460 60.180 ;
      RECT 61.140 51.540 61.440 60.980 ;
      RECT 62.740 51.540 62.900 55.740 ;
      RECT 63.620 51.540 63.780 55.740 ;
      RECT 69.890 51.540 70.050 55.740 ;
      RECT 70.770 51.540 70.930 55.740 ;
      RECT 80.170 51.540 80.470 60.980 ;
      RECT 92.325 51.625 92.615 51.915 ;
      RECT 95.255 51.625 95.545 51.915 ;
      RECT 98.185 51.625 98.475 51.915 ;
      RECT 36.280 51.740 36.440 54.795 ;
      RECT 37.660 51.740 37.820 54.195 ;
      RECT 38.210 51.740 38.370 54.795 ;
      RECT 39.590 51.740 39.750 55.395 ;
      RECT 40.140 51.740 40.300 54.795 ;
      RECT 41.520 51.740 41.680 56.595 ;
      RECT 42.070 51.740 42.230 54.795 ;
      RECT 43.450 51.740 43.610 57.795 ;
      RECT 44.000 51.740 44.160 54.795 ;
      RECT 45.380 51.740 45.540 57.795 ;
      RECT 45.930 51.740 46.090 54.795 ;
      RECT 47.310 51.740 47.470 56.595 ;
      RECT 47.860 51.740 48.020 54.795 ;
      RECT 49.240 51.740 49.400 55.395 ;
      RECT 49.790 51.740 49.950 54.795 ;
      RECT 51.170 51.740 51.330 54.195 ;
      RECT 64.170 51.740 64.330 56.195 ;
      RECT 65.050 51.740 65.210 57.395 ;
      RECT 65.600 51.740 65.760 56.195 ;
      RECT 66.480 51.740 66.640 58.595 ;
      RECT 67.030 51.740 67.190 56.195 ;
      RECT 67.910 51.740 68.070 58.595 ;
      RECT 68.460 51.740 68.620 56.195 ;
      RECT 69.340 51.740 69.500 57.395 ;
      RECT 94.305 52.200 94.595 52.540 ;
      RECT 84.150 52.720 84.310 52.855 ;
      RECT 104.590 52.720 104.750 52.855 ;
      RECT 84.085 52.855 84.375 53.145 ;
      RECT 104.525 52.855 104.815 53.145 ;
      RECT 83.150 53.810 105.750 54.110 ;
      RECT 37.595 54.195 37.885 54.485 ;
      RECT 51.105 54.195 51.395 54.485 ;
      RECT 36.215 54.795 36.505 55.085 ;
      RECT 38.145 54.795 38.435 55.085 ;
      RECT 40.075 54.795 40.365 55.085 ;
      RECT 42.005 54.795 42.295 55.085 ;
      RECT 43.935 54.795 44.225 55.085 ;
      RECT 45.865 54.795 46.155 55.085 ;
      RECT 47.795 54.795 48.085 55.085 ;
      RECT 49.725 54.795 50.015 55.085 ;
      RECT 83.150 55.180 105.750 55.480 ;
      RECT 39.525 55.395 39.815 55.685 ;
      RECT 49.175 55.395 49.465 55.685 ;
      RECT 83.150 55.480 83.450 74.090 ;
      RECT 105.450 55.480 105.750 74.090 ;
      RECT 85.275 56.090 85.565 56.430 ;
      RECT 88.205 56.090 88.495 56.430 ;
      RECT 91.135 56.090 91.425 56.430 ;
      RECT 94.065 56.090 94.355 56.430 ;
      RECT 96.995 56.090 97.285 56.430 ;
      RECT 99.925 56.090 100.215 56.430 ;
      RECT 102.855 56.090 103.145 56.430 ;
      RECT 64.105 56.195 64.395 56.485 ;
      RECT 65.535 56.195 65.825 56.485 ;
      RECT 66.965 56.195 67.255 56.485 ;
      RECT 68.395 56.195 68.685 56.485 ;
      RECT 0.340 56.560 15.540 56.860 ;
      RECT 84.150 56.590 84.310 56.745 ;
      RECT 86.530 56.590 86.690 56.745 ;
      RECT 87.080 56.590 87.240 57.345 ;
      RECT 89.460 56.590 89.620 57.945 ;
      RECT 90.010 56.590 90.170 57.345 ;
      RECT 92.390 56.590 92.550 57.945 ;
      RECT 92.940 56.590 93.100 57.345 ;
      RECT 95.320 56.590 95.480 57.945 ;
      RECT 95.870 56.590 96.030 57.345 ;
      RECT 98.250 56.590 98.410 57.945 ;
      RECT 98.800 56.590 98.960 57.345 ;
      RECT 101.180 56.590 101.340 57.945 ;
      RECT 101.730 56.590 101.890 57.345 ;
      RECT 104.110 56.590 104.270 57.945 ;
      RECT 41.455 56.595 41.745 56.885 ;
      RECT 47.245 56.595 47.535 56.885 ;
      RECT 84.085 56.745 84.375 57.035 ;
      RECT 86.465 56.745 86.755 57.035 ;
      RECT 0.340 56.860 0.640 75.020 ;
      RECT 15.240 56.860 15.540 75.020 ;
      RECT 84.150 57.035 84.310 58.590 ;
      RECT 86.530 57.035 86.690 58.590 ;
      RECT 87.015 57.345 87.305 57.635 ;
      RECT 89.945 57.345 90.235 57.635 ;
      RECT 92.875 57.345 93.165 57.635 ;
      RECT 95.805 57.345 96.095 57.635 ;
      RECT 98.735 57.345 99.025 57.635 ;
      RECT 101.665 57.345 101.955 57.635 ;
      RECT 64.985 57.395 65.275 57.685 ;
      RECT 69.275 57.395 69.565 57.685 ;
      RECT 87.080 57.635 87.240 58.590 ;
      RECT 90.010 57.635 90.170 58.590 ;
      RECT 92.940 57.635 93.100 58.590 ;
      RECT 95.870 57.635 96.030 58.590 ;
      RECT 98.800 57.635 98.960 58.590 ;
      RECT 101.730 57.635 101.890 58.590 ;
      RECT 2.130 57.795 2.420 58.085 ;
      RECT 43.385 57.795 43.675 58.085 ;
      RECT 45.315 57.795 45.605 58.085 ;
      RECT 89.395 57.945 89.685 58.235 ;
      RECT 92.325 57.945 92.615 58.235 ;
      RECT 95.255 57.945 95.545 58.235 ;
      RECT 98.185 57.945 98.475 58.235 ;
      RECT 101.115 57.945 101.405 58.235 ;
      RECT 104.045 57.945 104.335 58.235 ;
      RECT 2.195 58.085 2.355 58.380 ;
      RECT 89.460 58.235 89.620 58.590 ;
      RECT 92.390 58.235 92.550 58.590 ;
      RECT 95.320 58.235 95.480 58.590 ;
      RECT 98.250 58.235 98.410 58.590 ;
      RECT 101.180 58.235 101.340 58.590 ;
      RECT 104.110 58.235 104.270 58.590 ;
      RECT 2.145 58.380 2.405 58.640 ;
      RECT 40.765 58.395 41.055 58.685 ;
      RECT 42.695 58.395 42.985 58.685 ;
      RECT 44.625 58.395 44.915 58.685 ;
      RECT 46.555 58.395 46.845 58.685 ;
      RECT 66.415 58.595 66.705 58.885 ;
      RECT 67.845 58.595 68.135 58.885 ;
      RECT 40.830 58.685 40.990 60.180 ;
      RECT 42.760 58.685 42.920 60.180 ;
      RECT 44.690 58.685 44.850 60.180 ;
      RECT 46.620 58.685 46.780 60.180 ;
      RECT 1.940 58.840 2.100 60.895 ;
      RECT 2.450 58.840 2.610 60.295 ;
      RECT 85.275 59.000 85.565 59.340 ;
      RECT 88.205 59.000 88.495 59.340 ;
      RECT 91.135 59.000 91.425 59.340 ;
      RECT 94.065 59.000 94.355 59.340 ;
      RECT 96.995 59.000 97.285 59.340 ;
      RECT 99.925 59.000 100.215 59.340 ;
      RECT 102.855 59.000 103.145 59.340 ;
      RECT 65.975 59.195 66.265 59.485 ;
      RECT 67.405 59.195 67.695 59.485 ;
      RECT 66.040 59.485 66.200 60.980 ;
      RECT 67.470 59.485 67.630 60.980 ;
      RECT 84.150 59.500 84.310 59.655 ;
      RECT 86.530 59.500 86.690 60.255 ;
      RECT 87.080 59.500 87.240 59.655 ;
      RECT 89.460 59.500 89.620 60.255 ;
      RECT 90.010 59.500 90.170 59.655 ;
      RECT 92.390 59.500 92.550 60.255 ;
      RECT 92.940 59.500 93.100 59.655 ;
      RECT 95.320 59.500 95.480 60.255 ;
      RECT 95.870 59.500 96.030 59.655 ;
      RECT 98.250 59.500 98.410 60.255 ;
      RECT 98.800 59.500 98.960 59.655 ;
      RECT 101.180 59.500 101.340 60.255 ;
      RECT 101.730 59.500 101.890 59.655 ;
      RECT 104.110 59.500 104.270 60.255 ;
      RECT 36.905 59.595 37.195 59.885 ;
      RECT 38.835 59.595 39.125 59.885 ;
      RECT 48.485 59.595 48.775 59.885 ;
      RECT 50.415 59.595 50.705 59.885 ;
      RECT 84.085 59.655 84.375 59.945 ;
      RECT 87.015 59.655 87.305 59.945 ;
      RECT 89.945 59.655 90.235 59.945 ;
      RECT 92.875 59.655 93.165 59.945 ;
      RECT 95.805 59.655 96.095 59.945 ;
      RECT 98.735 59.655 99.025 59.945 ;
      RECT 101.665 59.655 101.955 59.945 ;
      RECT 36.970 59.885 37.130 60.180 ;
      RECT 38.900 59.885 39.060 60.180 ;
      RECT 48.550 59.885 48.710 60.180 ;
      RECT 50.480 59.885 50.640 60.180 ;
      RECT 84.150 59.945 84.310 61.500 ;
      RECT 87.080 59.945 87.240 61.500 ;
      RECT 90.010 59.945 90.170 61.500 ;
      RECT 92.940 59.945 93.100 61.500 ;
      RECT 95.870 59.945 96.030 61.500 ;
      RECT 98.800 59.945 98.960 61.500 ;
      RECT 101.730 59.945 101.890 61.500 ;
      RECT 32.750 60.180 35.890 60.440 ;
      RECT 36.920 60.180 37.180 60.440 ;
      RECT 38.850 60.180 39.110 60.440 ;
      RECT 40.780 60.180 41.040 60.440 ;
      RECT 42.710 60.180 42.970 60.440 ;
      RECT 44.640 60.180 44.900 60.440 ;
      RECT 46.570 60.180 46.830 60.440 ;
      RECT 48.500 60.180 48.760 60.440 ;
      RECT 50.430 60.180 50.690 60.440 ;
      RECT 51.720 60.180 58.460 60.440 ;
      RECT 86.465 60.255 86.755 60.545 ;
      RECT 89.395 60.255 89.685 60.545 ;
      RECT 92.325 60.255 92.615 60.545 ;
      RECT 95.255 60.255 95.545 60.545 ;
      RECT 98.185 60.255 98.475 60.545 ;
      RECT 101.115 60.255 101.405 60.545 ;
      RECT 104.045 60.255 104.335 60.545 ;
      RECT 2.385 60.295 2.675 60.585 ;
      RECT 64.545 60.395 64.835 60.685 ;
      RECT 68.835 60.395 69.125 60.685 ;
      RECT 32.750 60.440 33.050 67.920 ;
      RECT 34.350 60.440 34.510 62.640 ;
      RECT 35.730 60.440 35.890 62.640 ;
      RECT 51.720 60.440 51.880 62.640 ;
      RECT 53.100 60.440 53.260 62.640 ;
      RECT 58.160 60.440 58.460 67.920 ;
      RECT 86.530 60.545 86.690 61.500 ;
      RECT 89.460 60.545 89.620 61.500 ;
      RECT 92.390 60.545 92.550 61.500 ;
      RECT 95.320 60.545 95.480 61.500 ;
      RECT 98.250 60.545 98.410 61.500 ;
      RECT 101.180 60.545 101.340 61.500 ;
      RECT 104.110 60.545 104.270 61.500 ;
      RECT 36.280 60.640 36.440 63.695 ;
      RECT 37.660 60.640 37.820 63.095 ;
      RECT 38.210 60.640 38.370 63.695 ;
      RECT 39.590 60.640 39.750 64.295 ;
      RECT 40.140 60.640 40.300 63.695 ;
      RECT 41.520 60.640 41.680 65.495 ;
      RECT 42.070 60.640 42.230 63.695 ;
      RECT 43.450 60.640 43.610 66.695 ;
      RECT 44.000 60.640 44.160 63.695 ;
      RECT 45.380 60.640 45.540 66.695 ;
      RECT 45.930 60.640 46.090 63.695 ;
      RECT 47.310 60.640 47.470 65.495 ;
      RECT 47.860 60.640 48.020 63.695 ;
      RECT 49.240 60.640 49.400 64.295 ;
      RECT 49.790 60.640 49.950 63.695 ;
      RECT 51.170 60.640 51.330 63.095 ;
      RECT 64.610 60.685 64.770 60.980 ;
      RECT 68.900 60.685 69.060 60.980 ;
      RECT 1.875 60.895 2.165 61.185 ;
      RECT 61.140 60.980 63.780 61.240 ;
      RECT 64.560 60.980 64.820 61.240 ;
      RECT 65.990 60.980 66.250 61.240 ;
      RECT 67.420 60.980 67.680 61.240 ;
      RECT 68.850 60.980 69.110 61.240 ;
      RECT 69.890 60.980 80.470 61.240 ;
      RECT 61.140 61.240 61.440 69.480 ;
      RECT 62.740 61.240 62.900 65.440 ;
      RECT 63.620 61.240 63.780 65.440 ;
      RECT 69.890 61.240 70.050 65.440 ;
      RECT 70.770 61.240 70.930 65.440 ;
      RECT 80.170 61.240 80.470 69.480 ;
      RECT 64.170 61.440 64.330 65.895 ;
      RECT 65.050 61.440 65.210 67.095 ;
      RECT 65.600 61.440 65.760 65.895 ;
      RECT 66.480 61.440 66.640 68.295 ;
      RECT 67.030 61.440 67.190 65.895 ;
      RECT 67.910 61.440 68.070 68.295 ;
      RECT 68.460 61.440 68.620 65.895 ;
      RECT 69.340 61.440 69.500 67.095 ;
      RECT 3.745 61.495 4.035 61.785 ;
      RECT 3.810 61.785 3.970 63.280 ;
      RECT 85.275 61.910 85.565 62.250 ;
      RECT 88.205 61.910 88.495 62.250 ;
      RECT 91.135 61.910 91.425 62.250 ;
      RECT 94.065 61.910 94.355 62.250 ;
      RECT 96.995 61.910 97.285 62.250 ;
      RECT 99.925 61.910 100.215 62.250 ;
      RECT 102.855 61.910 103.145 62.250 ;
      RECT 84.150 62.410 84.310 62.565 ;
      RECT 86.530 62.410 86.690 63.165 ;
      RECT 87.080 62.410 87.240 62.565 ;
      RECT 89.460 62.410 89.620 63.165 ;
      RECT 90.010 62.410 90.170 62.565 ;
      RECT 92.390 62.410 92.550 63.165 ;
      RECT 92.940 62.410 93.100 62.565 ;
      RECT 95.320 62.410 95.480 63.165 ;
      RECT 95.870 62.410 96.030 62.565 ;
      RECT 98.250 62.410 98.410 63.165 ;
      RECT 98.800 62.410 98.960 62.565 ;
      RECT 101.180 62.410 101.340 63.165 ;
      RECT 101.730 62.410 101.890 62.565 ;
      RECT 104.110 62.410 104.270 63.165 ;
      RECT 84.085 62.565 84.375 62.855 ;
      RECT 87.015 62.565 87.305 62.855 ;
      RECT 89.945 62.565 90.235 62.855 ;
      RECT 92.875 62.565 93.165 62.855 ;
      RECT 95.805 62.565 96.095 62.855 ;
      RECT 98.735 62.565 99.025 62.855 ;
      RECT 101.665 62.565 101.955 62.855 ;
      RECT 18.010 62.670 30.280 62.970 ;
      RECT 2.315 62.695 2.605 62.985 ;
      RECT 84.150 62.855 84.310 64.410 ;
      RECT 87.080 62.855 87.240 64.410 ;
      RECT 90.010 62.855 90.170 64.410 ;
      RECT 92.940 62.855 93.100 64.410 ;
      RECT 95.870 62.855 96.030 64.410 ;
      RECT 98.800 62.855 98.960 64.410 ;
      RECT 101.730 62.855 101.890 64.410 ;
      RECT 18.010 62.970 18.310 75.230 ;
      RECT 29.980 62.970 30.280 75.230 ;
      RECT 2.380 62.985 2.540 63.280 ;
      RECT 37.595 63.095 37.885 63.385 ;
      RECT 51.105 63.095 51.395 63.385 ;
      RECT 86.465 63.165 86.755 63.455 ;
      RECT 89.395 63.165 89.685 63.455 ;
      RECT 92.325 63.165 92.615 63.455 ;
      RECT 95.255 63.165 95.545 63.455 ;
      RECT 98.185 63.165 98.475 63.455 ;
      RECT 101.115 63.165 101.405 63.455 ;
      RECT 104.045 63.165 104.335 63.455 ;
      RECT 2.330 63.280 2.590 63.540 ;
      RECT 3.760 63.280 4.020 63.540 ;
      RECT 86.530 63.455 86.690 64.410 ;
      RECT 89.460 63.455 89.620 64.410 ;
      RECT 92.390 63.455 92.550 64.410 ;
      RECT 95.320 63.455 95.480 64.410 ;
      RECT 98.250 63.455 98.410 64.410 ;
      RECT 101.180 63.455 101.340 64.410 ;
      RECT 104.110 63.455 104.270 64.410 ;
      RECT 36.215 63.695 36.505 63.985 ;
      RECT 38.145 63.695 38.435 63.985 ;
      RECT 40.075 63.695 40.365 63.985 ;
      RECT 42.005 63.695 42.295 63.985 ;
      RECT 43.935 63.695 44.225 63.985 ;
      RECT 45.865 63.695 46.155 63.985 ;
      RECT 47.795 63.695 48.085 63.985 ;
      RECT 49.725 63.695 50.015 63.985 ;
      RECT 1.940 63.740 2.100 65.195 ;
      RECT 2.820 63.740 2.980 66.395 ;
      RECT 3.370 63.740 3.530 65.195 ;
      RECT 4.250 63.740 4.410 67.595 ;
      RECT 19.800 63.905 20.090 64.195 ;
      RECT 19.865 64.195 20.025 64.490 ;
      RECT 39.525 64.295 39.815 64.585 ;
      RECT 49.175 64.295 49.465 64.585 ;
      RECT 19.815 64.490 20.075 64.750 ;
      RECT 88.635 64.735 88.925 65.025 ;
      RECT 92.065 64.735 92.355 65.025 ;
      RECT 101.855 64.735 102.145 65.025 ;
      RECT 19.610 64.950 19.770 66.505 ;
      RECT 20.120 64.950 20.280 65.905 ;
      RECT 88.700 65.025 88.860 65.350 ;
      RECT 92.130 65.025 92.290 65.350 ;
      RECT 101.920 65.025 102.080 65.350 ;
      RECT 1.875 65.195 2.165 65.485 ;
      RECT 3.305 65.195 3.595 65.485 ;
      RECT 84.775 65.310 85.065 65.650 ;
      RECT 86.705 65.310 86.995 65.650 ;
      RECT 95.995 65.310 96.285 65.650 ;
      RECT 98.925 65.310 99.215 65.650 ;
      RECT 88.650 65.350 88.910 65.610 ;
      RECT 92.080 65.350 92.340 65.610 ;
      RECT 101.870 65.350 102.130 65.610 ;
      RECT 41.455 65.495 41.745 65.785 ;
      RECT 47.245 65.495 47.535 65.785 ;
      RECT 84.150 65.810 84.310 65.965 ;
      RECT 85.530 65.810 85.690 66.565 ;
      RECT 86.080 65.810 86.240 65.965 ;
      RECT 87.460 65.810 87.620 66.565 ;
      RECT 88.010 65.810 88.170 67.165 ;
      RECT 89.390 65.810 89.550 67.765 ;
      RECT 89.940 65.810 90.100 68.365 ;
      RECT 94.320 65.810 94.480 67.165 ;
      RECT 94.870 65.810 95.030 66.565 ;
      RECT 97.250 65.810 97.410 65.965 ;
      RECT 97.800 65.810 97.960 68.365 ;
      RECT 100.180 65.810 100.340 66.565 ;
      RECT 100.730 65.810 100.890 68.365 ;
      RECT 103.110 65.810 103.270 65.965 ;
      RECT 64.105 65.895 64.395 66.185 ;
      RECT 65.535 65.895 65.825 66.185 ;
      RECT 66.965 65.895 67.255 66.185 ;
      RECT 68.395 65.895 68.685 66.185 ;
      RECT 20.055 65.905 20.345 66.195 ;
      RECT 84.085 65.965 84.375 66.255 ;
      RECT 86.015 65.965 86.305 66.255 ;
      RECT 97.185 65.965 97.475 66.255 ;
      RECT 103.045 65.965 103.335 66.255 ;
      RECT 84.150 66.255 84.310 69.810 ;
      RECT 86.080 66.255 86.240 69.810 ;
      RECT 97.250 66.255 97.410 67.810 ;
      RECT 103.110 66.255 103.270 67.810 ;
      RECT 2.755 66.395 3.045 66.685 ;
      RECT 19.545 66.505 19.835 66.795 ;
      RECT 85.465 66.565 85.755 66.855 ;
      RECT 87.395 66.565 87.685 66.855 ;
      RECT 94.805 66.565 95.095 66.855 ;
      RECT 100.115 66.565 100.405 66.855 ;
      RECT 43.385 66.695 43.675 66.985 ;
      RECT 45.315 66.695 45.605 66.985 ;
      RECT 85.530 66.855 85.690 69.810 ;
      RECT 87.460 66.855 87.620 69.810 ;
      RECT 94.870 66.855 95.030 67.810 ;
      RECT 100.180 66.855 100.340 67.810 ;
      RECT 64.985 67.095 65.275 67.385 ;
      RECT 69.275 67.095 69.565 67.385 ;
      RECT 19.985 67.105 20.275 67.395 ;
      RECT 87.945 67.165 88.235 67.455 ;
      RECT 94.255 67.165 94.545 67.455 ;
      RECT 20.050 67.395 20.210 67.690 ;
      RECT 4.185 67.595 4.475 67.885 ;
      RECT 20.000 67.690 20.260 67.950 ;
      RECT 89.325 67.765 89.615 68.055 ;
      RECT 32.750 67.920 58.460 68.220 ;
      RECT 19.610 68.150 19.770 69.705 ;
      RECT 20.490 68.150 20.650 69.105 ;
      RECT 5.095 68.195 5.385 68.485 ;
      RECT 66.415 68.295 66.705 68.585 ;
      RECT 67.845 68.295 68.135 68.585 ;
      RECT 89.875 68.365 90.165 68.655 ;
      RECT 97.735 68.365 98.025 68.655 ;
      RECT 100.665 68.365 100.955 68.655 ;
      RECT 5.160 68.485 5.320 68.780 ;
      RECT 5.110 68.780 5.370 69.040 ;
      RECT 66.795 68.895 67.085 69.185 ;
      RECT 69.725 68.895 70.015 69.185 ;
      RECT 20.425 69.105 20.715 69.395 ;
      RECT 66.860 69.185 67.020 69.480 ;
      RECT 69.790 69.185 69.950 69.480 ;
      RECT 1.940 69.260 2.100 70.595 ;
      RECT 8.380 69.260 8.540 69.995 ;
      RECT 61.140 69.480 65.280 69.740 ;
      RECT 66.810 69.480 67.070 69.740 ;
      RECT 69.740 69.480 70.000 69.740 ;
      RECT 71.530 69.480 80.470 69.740 ;
      RECT 19.545 69.705 19.835 69.995 ;
      RECT 61.140 69.740 61.440 74.180 ;
      RECT 62.740 69.740 62.900 71.940 ;
      RECT 65.120 69.740 65.280 71.940 ;
      RECT 71.530 69.740 71.690 71.940 ;
      RECT 73.910 69.740 74.070 71.940 ;
      RECT 80.170 69.740 80.470 74.180 ;
      RECT 65.670 69.940 65.830 72.995 ;
      RECT 68.050 69.940 68.210 72.395 ;
      RECT 68.600 69.940 68.760 72.995 ;
      RECT 70.980 69.940 71.140 72.395 ;
      RECT 8.315 69.995 8.605 70.285 ;
      RECT 96.205 70.135 96.495 70.425 ;
      RECT 20.735 70.305 21.025 70.595 ;
      RECT 23.665 70.305 23.955 70.595 ;
      RECT 96.270 70.425 96.430 70.750 ;
      RECT 1.875 70.595 2.165 70.885 ;
      RECT 20.800 70.595 20.960 70.890 ;
      RECT 23.730 70.595 23.890 70.890 ;
      RECT 89.275 70.710 89.565 71.050 ;
      RECT 99.165 70.710 99.455 71.050 ;
      RECT 96.220 70.750 96.480 71.010 ;
      RECT 20.750 70.890 21.010 71.150 ;
      RECT 23.680 70.890 23.940 71.150 ;
      RECT 5.065 71.195 5.355 71.485 ;
      RECT 84.150 71.210 84.310 71.365 ;
      RECT 94.530 71.210 94.690 73.165 ;
      RECT 95.080 71.210 95.240 71.365 ;
      RECT 97.460 71.210 97.620 71.365 ;
      RECT 98.010 71.230 98.170 72.565 ;
      RECT 100.450 71.230 100.610 71.965 ;
      RECT 19.610 71.350 19.770 73.405 ;
      RECT 21.990 71.350 22.150 72.805 ;
      RECT 22.540 71.350 22.700 73.405 ;
      RECT 24.920 71.350 25.080 74.005 ;
      RECT 84.085 71.365 84.375 71.655 ;
      RECT 95.015 71.365 95.305 71.655 ;
      RECT 97.395 71.365 97.685 71.655 ;
      RECT 5.130 71.485 5.290 71.780 ;
      RECT 95.080 71.655 95.240 73.210 ;
      RECT 97.460 71.655 97.620 73.210 ;
      RECT 5.080 71.780 5.340 72.040 ;
      RECT 100.385 71.965 100.675 72.255 ;
      RECT 1.940 72.240 2.100 73.795 ;
      RECT 8.320 72.240 8.480 73.195 ;
      RECT 67.985 72.395 68.275 72.685 ;
      RECT 70.915 72.395 71.205 72.685 ;
      RECT 97.945 72.565 98.235 72.855 ;
      RECT 21.925 72.805 22.215 73.095 ;
      RECT 65.605 72.995 65.895 73.285 ;
      RECT 68.535 72.995 68.825 73.285 ;
      RECT 94.465 73.165 94.755 73.455 ;
      RECT 8.255 73.195 8.545 73.485 ;
      RECT 19.545 73.405 19.835 73.695 ;
      RECT 22.475 73.405 22.765 73.695 ;
      RECT 66.795 73.595 67.085 73.885 ;
      RECT 69.725 73.595 70.015 73.885 ;
      RECT 1.875 73.795 2.165 74.085 ;
      RECT 66.860 73.885 67.020 74.180 ;
      RECT 69.790 73.885 69.950 74.180 ;
      RECT 24.855 74.005 25.145 74.295 ;
      RECT 83.150 74.090 105.750 74.390 ;
      RECT 61.140 74.180 65.280 74.440 ;
      RECT 66.810 74.180 67.070 74.440 ;
      RECT 69.740 74.180 70.000 74.440 ;
      RECT 71.530 74.180 80.470 74.440 ;
      RECT 61.140 74.440 61.440 78.920 ;
      RECT 62.740 74.440 62.900 76.640 ;
      RECT 65.120 74.440 65.280 76.640 ;
      RECT 71.530 74.440 71.690 76.640 ;
      RECT 73.910 74.440 74.070 76.640 ;
      RECT 80.170 74.440 80.470 78.920 ;
      RECT 65.670 74.640 65.830 77.695 ;
      RECT 68.050 74.640 68.210 77.095 ;
      RECT 68.600 74.640 68.760 77.695 ;
      RECT 70.980 74.640 71.140 77.095 ;
      RECT 0.340 75.020 15.540 75.320 ;
      RECT 18.010 75.230 30.280 75.530 ;
      RECT 67.985 77.095 68.275 77.385 ;
      RECT 70.915 77.095 71.205 77.385 ;
      RECT 65.605 77.695 65.895 77.985 ;
      RECT 68.535 77.695 68.825 77.985 ;
      RECT 61.140 78.920 80.470 79.220 ;
    LAYER Metal2 ;
      RECT 62.770 0.080 63.170 0.480 ;
      RECT 90.220 0.080 90.620 0.480 ;
      RECT 15.900 1.360 61.920 1.660 ;
      RECT 76.530 1.360 91.770 1.660 ;
      RECT 6.590 1.960 63.120 2.260 ;
      RECT 71.220 1.960 90.570 2.260 ;
      RECT 10.970 2.560 62.520 2.860 ;
      RECT 73.600 2.560 91.170 2.860 ;
      RECT 8.780 4.560 61.920 4.860 ;
      RECT 13.710 5.760 62.520 6.060 ;
      RECT 72.410 6.060 89.370 6.360 ;
      RECT 15.900 6.360 62.520 6.660 ;
      RECT 6.590 6.960 63.120 7.260 ;
      RECT 75.340 7.260 89.970 7.560 ;
      RECT 10.970 7.560 61.920 7.860 ;
      RECT 73.600 7.860 91.770 8.160 ;
      RECT 74.150 8.460 90.570 8.760 ;
      RECT 71.220 9.060 91.170 9.360 ;
      RECT 8.780 9.560 62.520 9.860 ;
      RECT 13.710 10.760 61.920 11.060 ;
      RECT 72.410 12.560 89.970 12.860 ;
      RECT 75.340 13.760 89.370 14.060 ;
      RECT 73.530 14.360 88.770 14.660 ;
      RECT 71.600 15.560 88.170 15.860 ;
      RECT 70.220 16.760 91.770 17.060 ;
      RECT 70.910 22.260 86.970 22.560 ;
      RECT 72.840 23.460 87.570 23.760 ;
      RECT 73.530 24.060 88.170 24.360 ;
      RECT 71.600 25.260 88.770 25.560 ;
      RECT 70.220 26.460 91.770 26.760 ;
      RECT 70.910 31.960 87.570 32.260 ;
      RECT 72.840 33.160 86.970 33.460 ;
      RECT 85.270 49.190 103.150 49.490 ;
      RECT 38.830 49.490 55.280 49.790 ;
      RECT 65.970 49.490 75.490 49.790 ;
      RECT 83.150 49.820 101.960 50.120 ;
      RECT 86.460 50.420 91.130 50.720 ;
      RECT 92.030 50.420 101.410 50.720 ;
      RECT 36.900 50.690 54.680 50.990 ;
      RECT 64.540 50.690 76.090 50.990 ;
      RECT 89.390 51.020 94.130 51.320 ;
      RECT 94.430 51.020 104.340 51.320 ;
      RECT 92.320 51.620 98.480 51.920 ;
      RECT 94.300 52.220 94.900 52.520 ;
      RECT 83.150 52.850 84.380 53.150 ;
      RECT 102.830 52.850 104.820 53.150 ;
      RECT 103.980 53.760 104.380 54.160 ;
      RECT 37.590 54.190 55.880 54.490 ;
      RECT 36.210 54.790 57.080 55.090 ;
      RECT 103.380 55.130 103.780 55.530 ;
      RECT 39.520 55.390 55.280 55.690 ;
      RECT 85.270 56.110 103.150 56.410 ;
      RECT 64.100 56.190 79.090 56.490 ;
      RECT 41.450 56.590 56.480 56.890 ;
      RECT 83.150 56.740 84.380 57.040 ;
      RECT 86.460 56.740 94.130 57.040 ;
      RECT 87.010 57.340 101.960 57.640 ;
      RECT 64.980 57.390 77.290 57.690 ;
      RECT 2.125 57.790 13.560 58.090 ;
      RECT 43.380 57.790 54.680 58.090 ;
      RECT 89.390 57.940 104.340 58.240 ;
      RECT 40.760 58.390 55.280 58.690 ;
      RECT 66.410 58.590 76.690 58.890 ;
      RECT 85.270 59.020 103.150 59.320 ;
      RECT 65.970 59.190 76.090 59.490 ;
      RECT 36.900 59.590 54.680 59.890 ;
      RECT 84.080 59.650 101.960 59.950 ;
      RECT 86.460 60.250 104.340 60.550 ;
      RECT 2.380 60.290 11.760 60.590 ;
      RECT 64.540 60.390 75.490 60.690 ;
      RECT 1.870 60.890 9.960 61.190 ;
      RECT 3.740 61.490 10.560 61.790 ;
      RECT 85.270 61.930 103.150 62.230 ;
      RECT 84.080 62.560 101.960 62.860 ;
      RECT 2.310 62.690 11.160 62.990 ;
      RECT 37.590 63.090 54.680 63.390 ;
      RECT 86.460 63.160 104.340 63.460 ;
      RECT 36.210 63.690 57.080 63.990 ;
      RECT 19.795 63.900 28.900 64.200 ;
      RECT 39.520 64.290 55.880 64.590 ;
      RECT 88.630 64.730 92.360 65.030 ;
      RECT 93.830 64.730 102.150 65.030 ;
      RECT 1.870 65.190 14.160 65.490 ;
      RECT 84.770 65.330 96.290 65.630 ;
      RECT 97.430 65.330 99.220 65.630 ;
      RECT 41.450 65.490 55.280 65.790 ;
      RECT 64.100 65.890 79.090 66.190 ;
      RECT 20.050 65.900 27.100 66.200 ;
      RECT 84.080 65.960 95.330 66.260 ;
      RECT 97.180 65.960 97.780 66.260 ;
      RECT 102.830 65.960 103.430 66.260 ;
      RECT 2.750 66.390 12.360 66.690 ;
      RECT 19.540 66.500 26.500 66.800 ;
      RECT 85.460 66.560 91.130 66.860 ;
      RECT 94.800 66.560 100.410 66.860 ;
      RECT 43.380 66.690 56.480 66.990 ;
      RECT 64.980 67.090 76.690 67.390 ;
      RECT 19.980 67.100 28.300 67.400 ;
      RECT 87.940 67.160 94.550 67.460 ;
      RECT 4.180 67.590 12.960 67.890 ;
      RECT 89.320 67.760 92.330 68.060 ;
      RECT 56.730 67.870 57.130 68.270 ;
      RECT 5.090 68.190 12.360 68.490 ;
      RECT 66.410 68.290 77.290 68.590 ;
      RECT 89.870 68.360 105.750 68.660 ;
      RECT 66.790 68.890 77.890 69.190 ;
      RECT 20.420 69.100 28.900 69.400 ;
      RECT 19.540 69.700 26.500 70.000 ;
      RECT 8.310 69.990 13.560 70.290 ;
      RECT 93.830 70.130 96.500 70.430 ;
      RECT 20.730 70.300 27.700 70.600 ;
      RECT 1.870 70.590 9.960 70.890 ;
      RECT 89.270 70.730 94.730 71.030 ;
      RECT 99.160 70.730 103.130 71.030 ;
      RECT 5.060 71.190 12.360 71.490 ;
      RECT 83.150 71.360 95.310 71.660 ;
      RECT 97.390 71.360 103.130 71.660 ;
      RECT 90.830 71.960 100.680 72.260 ;
      RECT 67.980 72.390 79.090 72.690 ;
      RECT 93.830 72.560 98.240 72.860 ;
      RECT 21.920 72.800 27.700 73.100 ;
      RECT 65.600 72.990 78.490 73.290 ;
      RECT 94.430 73.160 95.030 73.460 ;
      RECT 8.250 73.190 14.160 73.490 ;
      RECT 19.540 73.400 26.500 73.700 ;
      RECT 66.790 73.590 77.890 73.890 ;
      RECT 1.870 73.790 9.960 74.090 ;
      RECT 24.850 74.000 28.300 74.300 ;
      RECT 9.610 74.970 10.010 75.370 ;
      RECT 26.150 75.180 26.550 75.580 ;
      RECT 67.980 77.090 79.090 77.390 ;
      RECT 65.600 77.690 78.490 77.990 ;
      RECT 78.140 78.870 78.540 79.270 ;
    LAYER Metal3 ;
      RECT 62.820 0.130 63.120 37.920 ;
      RECT 90.270 0.130 90.570 37.920 ;
      RECT 61.620 1.360 61.920 43.320 ;
      RECT 91.470 1.360 91.770 33.760 ;
      RECT 62.220 2.560 62.520 42.120 ;
      RECT 90.870 2.560 91.170 33.760 ;
      RECT 89.070 6.060 89.370 44.520 ;
      RECT 89.670 7.260 89.970 46.920 ;
      RECT 88.470 14.360 88.770 40.920 ;
      RECT 87.870 15.560 88.170 39.720 ;
      RECT 86.670 22.260 86.970 36.120 ;
      RECT 87.270 23.460 87.570 37.320 ;
      RECT 75.190 35.820 75.490 60.690 ;
      RECT 9.660 36.420 9.960 75.320 ;
      RECT 56.780 36.420 57.080 68.220 ;
      RECT 78.190 36.420 78.490 79.220 ;
      RECT 104.030 36.420 104.330 54.110 ;
      RECT 75.790 37.020 76.090 59.490 ;
      RECT 26.200 37.620 26.500 75.530 ;
      RECT 103.430 37.620 103.730 55.480 ;
      RECT 26.800 38.220 27.100 66.200 ;
      RECT 54.380 39.420 54.680 63.390 ;
      RECT 54.980 40.620 55.280 65.790 ;
      RECT 10.260 41.820 10.560 61.790 ;
      RECT 56.180 41.820 56.480 66.990 ;
      RECT 76.390 41.820 76.690 67.390 ;
      RECT 10.860 43.020 11.160 62.990 ;
      RECT 55.580 43.020 55.880 64.590 ;
      RECT 76.990 43.020 77.290 68.590 ;
      RECT 97.430 44.220 97.730 66.260 ;
      RECT 77.590 45.420 77.890 73.890 ;
      RECT 90.830 45.420 91.130 72.260 ;
      RECT 94.430 46.620 94.730 73.460 ;
      RECT 13.260 48.920 13.560 70.290 ;
      RECT 28.600 48.920 28.900 69.400 ;
      RECT 78.790 49.190 79.090 77.390 ;
      RECT 12.660 50.120 12.960 67.890 ;
      RECT 28.000 50.120 28.300 74.300 ;
      RECT 92.030 50.420 92.330 68.060 ;
      RECT 93.830 51.020 94.130 72.860 ;
      RECT 12.060 51.320 12.360 71.490 ;
      RECT 27.400 51.320 27.700 73.100 ;
      RECT 11.460 52.520 11.760 60.590 ;
      RECT 102.830 52.850 103.130 71.660 ;
      RECT 92.630 57.340 92.930 67.460 ;
      RECT 13.860 57.490 14.160 73.490 ;
      RECT 95.030 57.940 95.330 66.260 ;
    LAYER Metal4 ;
      RECT 77.190 35.820 86.970 36.120 ;
      RECT 11.660 36.420 104.330 36.720 ;
      RECT 77.790 37.020 87.570 37.320 ;
      RECT 28.200 37.620 103.730 37.920 ;
      RECT 54.380 39.420 88.170 39.720 ;
      RECT 54.980 40.620 88.770 40.920 ;
      RECT 10.260 41.820 76.690 42.120 ;
      RECT 10.860 43.020 77.290 43.320 ;
      RECT 89.070 44.220 97.730 44.520 ;
      RECT 77.590 45.420 91.130 45.720 ;
      RECT 89.670 46.620 94.730 46.920 ;
      RECT 13.260 48.920 28.900 49.220 ;
      RECT 12.660 50.120 28.300 50.420 ;
      RECT 12.060 51.320 27.700 51.620 ;
      RECT 11.460 52.520 27.100 52.820 ;
      RECT 26.200 53.120 28.200 53.420 ;
      RECT 10.260 53.720 12.260 54.020 ;
      RECT 9.660 54.320 11.660 54.620 ;
      RECT 10.860 54.920 12.860 55.220 ;
  END
END comparator

END LIBRARY
