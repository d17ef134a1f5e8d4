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
  SIZE 61.560 BY 12.000 ;
  SYMMETRY X Y ;
  PIN OP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 57.290 9.040 57.610 9.500 ;
    END
  END OP
  PIN ON
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 57.750 9.040 58.070 9.500 ;
    END
  END ON
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 58.210 9.040 58.530 9.500 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT -1.430 -1.200 59.800 -0.870 ;
      RECT -1.430 -0.870 -1.100 2.750 ;
      RECT 59.470 -0.870 59.800 2.750 ;
      RECT 8.020 0.075 8.190 2.545 ;
      RECT 10.860 0.075 11.030 2.545 ;
      RECT 19.380 0.075 19.550 2.545 ;
      RECT 22.220 0.075 22.390 2.545 ;
      RECT 30.740 0.075 30.910 2.545 ;
      RECT 33.580 0.075 33.750 2.545 ;
      RECT 42.100 0.075 42.270 2.545 ;
      RECT 44.940 0.075 45.110 2.545 ;
      RECT 53.460 0.075 53.630 2.545 ;
      RECT 2.900 0.535 3.070 2.545 ;
      RECT 5.740 0.535 5.910 2.545 ;
      RECT 8.580 0.535 8.750 2.545 ;
      RECT 11.420 0.535 11.590 2.545 ;
      RECT 14.260 0.535 14.430 2.545 ;
      RECT 17.100 0.535 17.270 2.545 ;
      RECT 19.940 0.535 20.110 2.545 ;
      RECT 22.780 0.535 22.950 2.545 ;
      RECT 25.620 0.535 25.790 2.545 ;
      RECT 28.460 0.535 28.630 2.545 ;
      RECT 31.300 0.535 31.470 2.545 ;
      RECT 34.140 0.535 34.310 2.545 ;
      RECT 36.980 0.535 37.150 2.545 ;
      RECT 39.820 0.535 39.990 2.545 ;
      RECT 42.660 0.535 42.830 2.545 ;
      RECT 45.500 0.535 45.670 2.545 ;
      RECT 48.340 0.535 48.510 2.545 ;
      RECT 51.180 0.535 51.350 2.545 ;
      RECT 5.180 0.995 5.350 2.545 ;
      RECT 13.700 0.995 13.870 2.545 ;
      RECT 16.540 0.995 16.710 2.545 ;
      RECT 25.060 0.995 25.230 2.545 ;
      RECT 27.900 0.995 28.070 2.545 ;
      RECT 36.420 0.995 36.590 2.545 ;
      RECT 39.260 0.995 39.430 2.545 ;
      RECT 47.780 0.995 47.950 2.545 ;
      RECT 50.620 0.995 50.790 2.545 ;
      RECT 0.060 1.535 0.230 2.750 ;
      RECT 2.340 1.535 2.510 2.750 ;
      RECT 54.020 1.535 54.190 2.750 ;
      RECT 56.300 1.535 56.470 2.750 ;
      RECT -1.430 2.750 2.510 3.080 ;
      RECT 4.040 2.750 4.210 3.525 ;
      RECT 6.880 2.750 7.050 4.445 ;
      RECT 9.720 2.750 9.890 3.525 ;
      RECT 12.560 2.750 12.730 4.445 ;
      RECT 15.400 2.750 15.570 3.525 ;
      RECT 18.240 2.750 18.410 4.445 ;
      RECT 21.080 2.750 21.250 3.525 ;
      RECT 23.920 2.750 24.090 4.445 ;
      RECT 26.760 2.750 26.930 3.525 ;
      RECT 29.600 2.750 29.770 4.445 ;
      RECT 32.440 2.750 32.610 3.525 ;
      RECT 35.280 2.750 35.450 4.445 ;
      RECT 38.120 2.750 38.290 3.525 ;
      RECT 40.960 2.750 41.130 4.445 ;
      RECT 43.800 2.750 43.970 3.525 ;
      RECT 46.640 2.750 46.810 4.445 ;
      RECT 49.480 2.750 49.650 3.525 ;
      RECT 52.320 2.750 52.490 4.445 ;
      RECT 54.020 2.750 59.800 3.080 ;
      RECT -1.430 3.080 -1.100 7.500 ;
      RECT 59.470 3.080 59.800 7.500 ;
      RECT 8.020 4.825 8.190 7.295 ;
      RECT 10.860 4.825 11.030 7.295 ;
      RECT 19.380 4.825 19.550 7.295 ;
      RECT 22.220 4.825 22.390 7.295 ;
      RECT 30.740 4.825 30.910 7.295 ;
      RECT 33.580 4.825 33.750 7.295 ;
      RECT 42.100 4.825 42.270 7.295 ;
      RECT 44.940 4.825 45.110 7.295 ;
      RECT 53.460 4.825 53.630 7.295 ;
      RECT 2.900 5.285 3.070 7.295 ;
      RECT 5.740 5.285 5.910 7.295 ;
      RECT 8.580 5.285 8.750 7.295 ;
      RECT 11.420 5.285 11.590 7.295 ;
      RECT 14.260 5.285 14.430 7.295 ;
      RECT 17.100 5.285 17.270 7.295 ;
      RECT 19.940 5.285 20.110 7.295 ;
      RECT 22.780 5.285 22.950 7.295 ;
      RECT 25.620 5.285 25.790 7.295 ;
      RECT 28.460 5.285 28.630 7.295 ;
      RECT 31.300 5.285 31.470 7.295 ;
      RECT 34.140 5.285 34.310 7.295 ;
      RECT 36.980 5.285 37.150 7.295 ;
      RECT 39.820 5.285 39.990 7.295 ;
      RECT 42.660 5.285 42.830 7.295 ;
      RECT 45.500 5.285 45.670 7.295 ;
      RECT 48.340 5.285 48.510 7.295 ;
      RECT 51.180 5.285 51.350 7.295 ;
      RECT 5.180 5.745 5.350 7.295 ;
      RECT 13.700 5.745 13.870 7.295 ;
      RECT 16.540 5.745 16.710 7.295 ;
      RECT 25.060 5.745 25.230 7.295 ;
      RECT 27.900 5.745 28.070 7.295 ;
      RECT 36.420 5.745 36.590 7.295 ;
      RECT 39.260 5.745 39.430 7.295 ;
      RECT 47.780 5.745 47.950 7.295 ;
      RECT 50.620 5.745 50.790 7.295 ;
      RECT 0.060 6.285 0.230 7.500 ;
      RECT 2.340 6.285 2.510 7.500 ;
      RECT 54.020 6.285 54.190 7.500 ;
      RECT 56.300 6.285 56.470 7.500 ;
      RECT -1.430 7.500 2.510 7.830 ;
      RECT 4.040 7.500 4.210 8.275 ;
      RECT 6.880 7.500 7.050 9.195 ;
      RECT 9.720 7.500 9.890 8.275 ;
      RECT 12.560 7.500 12.730 9.195 ;
      RECT 15.400 7.500 15.570 8.275 ;
      RECT 18.240 7.500 18.410 9.195 ;
      RECT 21.080 7.500 21.250 8.275 ;
      RECT 23.920 7.500 24.090 9.195 ;
      RECT 26.760 7.500 26.930 8.275 ;
      RECT 29.600 7.500 29.770 9.195 ;
      RECT 32.440 7.500 32.610 8.275 ;
      RECT 35.280 7.500 35.450 9.195 ;
      RECT 38.120 7.500 38.290 8.275 ;
      RECT 40.960 7.500 41.130 9.195 ;
      RECT 43.800 7.500 43.970 8.275 ;
      RECT 46.640 7.500 46.810 9.195 ;
      RECT 49.480 7.500 49.650 8.275 ;
      RECT 52.320 7.500 52.490 9.195 ;
      RECT 54.020 7.500 59.800 7.830 ;
      RECT -1.430 7.830 -1.100 10.140 ;
      RECT 59.470 7.830 59.800 10.140 ;
      RECT -1.430 10.140 59.800 10.470 ;
    LAYER met1 ;
      RECT -1.430 -1.200 59.800 -0.870 ;
      RECT -1.430 -0.870 -1.100 10.140 ;
      RECT 59.470 -0.870 59.800 10.140 ;
      RECT 7.945 0.000 57.610 0.320 ;
      RECT 2.825 0.460 58.530 0.780 ;
      RECT 5.105 0.920 58.070 1.240 ;
      RECT 3.965 3.280 57.610 3.600 ;
      RECT 6.805 4.200 58.070 4.520 ;
      RECT 7.945 4.750 58.070 5.070 ;
      RECT 2.825 5.210 58.530 5.530 ;
      RECT 5.105 5.670 57.610 5.990 ;
      RECT 3.965 8.030 58.070 8.350 ;
      RECT 6.805 8.950 57.610 9.270 ;
      RECT -1.430 10.140 59.800 10.470 ;
    LAYER met2 ;
      RECT 58.210 -1.195 58.530 9.040 ;
      RECT 57.290 0.000 57.610 9.040 ;
      RECT 57.750 0.920 58.070 9.040 ;
  END
END cmp_latch

END LIBRARY
