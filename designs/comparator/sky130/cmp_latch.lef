# written by dibso build from cmp_latch.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO cmp_latch
  CLASS BLOCK ;
  ORIGIN 1.595 1.365 ;
  FOREIGN cmp_latch ;
  SIZE 101.560 BY 12.000 ;
  SYMMETRY X Y ;
  PIN OP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 97.290 9.040 97.610 9.500 ;
    END
  END OP
  PIN ON
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 97.750 9.040 98.070 9.500 ;
    END
  END ON
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 98.210 9.040 98.530 9.500 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT -1.430 -1.200 99.800 -0.870 ;
      RECT -1.430 -0.870 -1.100 2.750 ;
      RECT 99.470 -0.870 99.800 2.750 ;
      RECT 14.020 0.075 14.190 2.545 ;
      RECT 18.860 0.075 19.030 2.545 ;
      RECT 33.380 0.075 33.550 2.545 ;
      RECT 38.220 0.075 38.390 2.545 ;
      RECT 52.740 0.075 52.910 2.545 ;
      RECT 57.580 0.075 57.750 2.545 ;
      RECT 72.100 0.075 72.270 2.545 ;
      RECT 76.940 0.075 77.110 2.545 ;
      RECT 91.460 0.075 91.630 2.545 ;
      RECT 4.900 0.535 5.070 2.545 ;
      RECT 9.740 0.535 9.910 2.545 ;
      RECT 14.580 0.535 14.750 2.545 ;
      RECT 19.420 0.535 19.590 2.545 ;
      RECT 24.260 0.535 24.430 2.545 ;
      RECT 29.100 0.535 29.270 2.545 ;
      RECT 33.940 0.535 34.110 2.545 ;
      RECT 38.780 0.535 38.950 2.545 ;
      RECT 43.620 0.535 43.790 2.545 ;
      RECT 48.460 0.535 48.630 2.545 ;
      RECT 53.300 0.535 53.470 2.545 ;
      RECT 58.140 0.535 58.310 2.545 ;
      RECT 62.980 0.535 63.150 2.545 ;
      RECT 67.820 0.535 67.990 2.545 ;
      RECT 72.660 0.535 72.830 2.545 ;
      RECT 77.500 0.535 77.670 2.545 ;
      RECT 82.340 0.535 82.510 2.545 ;
      RECT 87.180 0.535 87.350 2.545 ;
      RECT 9.180 0.995 9.350 2.545 ;
      RECT 23.700 0.995 23.870 2.545 ;
      RECT 28.540 0.995 28.710 2.545 ;
      RECT 43.060 0.995 43.230 2.545 ;
      RECT 47.900 0.995 48.070 2.545 ;
      RECT 62.420 0.995 62.590 2.545 ;
      RECT 67.260 0.995 67.430 2.545 ;
      RECT 81.780 0.995 81.950 2.545 ;
      RECT 86.620 0.995 86.790 2.545 ;
      RECT 0.060 1.535 0.230 2.750 ;
      RECT 4.340 1.535 4.510 2.750 ;
      RECT 92.020 1.535 92.190 2.750 ;
      RECT 96.300 1.535 96.470 2.750 ;
      RECT -1.430 2.750 4.510 3.080 ;
      RECT 7.040 2.750 7.210 3.525 ;
      RECT 11.880 2.750 12.050 4.445 ;
      RECT 16.720 2.750 16.890 3.525 ;
      RECT 21.560 2.750 21.730 4.445 ;
      RECT 26.400 2.750 26.570 3.525 ;
      RECT 31.240 2.750 31.410 4.445 ;
      RECT 36.080 2.750 36.250 3.525 ;
      RECT 40.920 2.750 41.090 4.445 ;
      RECT 45.760 2.750 45.930 3.525 ;
      RECT 50.600 2.750 50.770 4.445 ;
      RECT 55.440 2.750 55.610 3.525 ;
      RECT 60.280 2.750 60.450 4.445 ;
      RECT 65.120 2.750 65.290 3.525 ;
      RECT 69.960 2.750 70.130 4.445 ;
      RECT 74.800 2.750 74.970 3.525 ;
      RECT 79.640 2.750 79.810 4.445 ;
      RECT 84.480 2.750 84.650 3.525 ;
      RECT 89.320 2.750 89.490 4.445 ;
      RECT 92.020 2.750 99.800 3.080 ;
      RECT -1.430 3.080 -1.100 7.500 ;
      RECT 99.470 3.080 99.800 7.500 ;
      RECT 14.020 4.825 14.190 7.295 ;
      RECT 18.860 4.825 19.030 7.295 ;
      RECT 33.380 4.825 33.550 7.295 ;
      RECT 38.220 4.825 38.390 7.295 ;
      RECT 52.740 4.825 52.910 7.295 ;
      RECT 57.580 4.825 57.750 7.295 ;
      RECT 72.100 4.825 72.270 7.295 ;
      RECT 76.940 4.825 77.110 7.295 ;
      RECT 91.460 4.825 91.630 7.295 ;
      RECT 4.900 5.285 5.070 7.295 ;
      RECT 9.740 5.285 9.910 7.295 ;
      RECT 14.580 5.285 14.750 7.295 ;
      RECT 19.420 5.285 19.590 7.295 ;
      RECT 24.260 5.285 24.430 7.295 ;
      RECT 29.100 5.285 29.270 7.295 ;
      RECT 33.940 5.285 34.110 7.295 ;
      RECT 38.780 5.285 38.950 7.295 ;
      RECT 43.620 5.285 43.790 7.295 ;
      RECT 48.460 5.285 48.630 7.295 ;
      RECT 53.300 5.285 53.470 7.295 ;
      RECT 58.140 5.285 58.310 7.295 ;
      RECT 62.980 5.285 63.150 7.295 ;
      RECT 67.820 5.285 67.990 7.295 ;
      RECT 72.660 5.285 72.830 7.295 ;
      RECT 77.500 5.285 77.670 7.295 ;
      RECT 82.340 5.285 82.510 7.295 ;
      RECT 87.180 5.285 87.350 7.295 ;
      RECT 9.180 5.745 9.350 7.295 ;
      RECT 23.700 5.745 23.870 7.295 ;
      RECT 28.540 5.745 28.710 7.295 ;
      RECT 43.060 5.745 43.230 7.295 ;
      RECT 47.900 5.745 48.070 7.295 ;
      RECT 62.420 5.745 62.590 7.295 ;
      RECT 67.260 5.745 67.430 7.295 ;
      RECT 81.780 5.745 81.950 7.295 ;
      RECT 86.620 5.745 86.790 7.295 ;
      RECT 0.060 6.285 0.230 7.500 ;
      RECT 4.340 6.285 4.510 7.500 ;
      RECT 92.020 6.285 92.190 7.500 ;
      RECT 96.300 6.285 96.470 7.500 ;
      RECT -1.430 7.500 4.510 7.830 ;
      RECT 7.040 7.500 7.210 8.275 ;
      RECT 11.880 7.500 12.050 9.195 ;
      RECT 16.720 7.500 16.890 8.275 ;
      RECT 21.560 7.500 21.730 9.195 ;
      RECT 26.400 7.500 26.570 8.275 ;
      RECT 31.240 7.500 31.410 9.195 ;
      RECT 36.080 7.500 36.250 8.275 ;
      RECT 40.920 7.500 41.090 9.195 ;
      RECT 45.760 7.500 45.930 8.275 ;
      RECT 50.600 7.500 50.770 9.195 ;
      RECT 55.440 7.500 55.610 8.275 ;
      RECT 60.280 7.500 60.450 9.195 ;
      RECT 65.120 7.500 65.290 8.275 ;
      RECT 69.960 7.500 70.130 9.195 ;
      RECT 74.800 7.500 74.970 8.275 ;
      RECT 79.640 7.500 79.810 9.195 ;
      RECT 84.480 7.500 84.650 8.275 ;
      RECT 89.320 7.500 89.490 9.195 ;
      RECT 92.020 7.500 99.800 7.830 ;
      RECT -1.430 7.830 -1.100 10.140 ;
      RECT 99.470 7.830 99.800 10.140 ;
      RECT -1.430 10.140 99.800 10.470 ;
    LAYER met1 ;
      RECT -1.430 -1.200 99.800 -0.870 ;
      RECT -1.430 -0.870 -1.100 10.140 ;
      RECT 99.470 -0.870 99.800 10.140 ;
      RECT 13.945 0.000 97.610 0.320 ;
      RECT 4.825 0.460 98.530 0.780 ;
      RECT 9.105 0.920 98.070 1.240 ;
      RECT 6.965 3.280 97.610 3.600 ;
      RECT 11.805 4.200 98.070 4.520 ;
      RECT 13.945 4.750 98.070 5.070 ;
      RECT 4.825 5.210 98.530 5.530 ;
      RECT 9.105 5.670 97.610 5.990 ;
      RECT 6.965 8.030 98.070 8.350 ;
      RECT 11.805 8.950 97.610 9.270 ;
      RECT -1.430 10.140 99.800 10.470 ;
    LAYER met2 ;
      RECT 98.210 -1.195 98.530 9.040 ;
      RECT 97.290 0.000 97.610 9.040 ;
      RECT 97.750 0.920 98.070 9.040 ;
  END
END cmp_latch

END LIBRARY
