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
  SIZE 101.560 BY 11.080 ;
  SYMMETRY X Y ;
  PIN OP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 97.290 8.120 97.610 8.580 ;
    END
  END OP
  PIN ON
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 97.750 8.120 98.070 8.580 ;
    END
  END ON
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 98.210 8.120 98.530 8.580 ;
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
      RECT 9.180 0.535 9.350 2.545 ;
      RECT 23.700 0.535 23.870 2.545 ;
      RECT 28.540 0.535 28.710 2.545 ;
      RECT 43.060 0.535 43.230 2.545 ;
      RECT 47.900 0.535 48.070 2.545 ;
      RECT 62.420 0.535 62.590 2.545 ;
      RECT 67.260 0.535 67.430 2.545 ;
      RECT 81.780 0.535 81.950 2.545 ;
      RECT 86.620 0.535 86.790 2.545 ;
      RECT 4.900 0.995 5.070 2.545 ;
      RECT 9.740 0.995 9.910 2.545 ;
      RECT 14.580 0.995 14.750 2.545 ;
      RECT 19.420 0.995 19.590 2.545 ;
      RECT 24.260 0.995 24.430 2.545 ;
      RECT 29.100 0.995 29.270 2.545 ;
      RECT 33.940 0.995 34.110 2.545 ;
      RECT 38.780 0.995 38.950 2.545 ;
      RECT 43.620 0.995 43.790 2.545 ;
      RECT 48.460 0.995 48.630 2.545 ;
      RECT 53.300 0.995 53.470 2.545 ;
      RECT 58.140 0.995 58.310 2.545 ;
      RECT 62.980 0.995 63.150 2.545 ;
      RECT 67.820 0.995 67.990 2.545 ;
      RECT 72.660 0.995 72.830 2.545 ;
      RECT 77.500 0.995 77.670 2.545 ;
      RECT 82.340 0.995 82.510 2.545 ;
      RECT 87.180 0.995 87.350 2.545 ;
      RECT 0.060 1.535 0.230 2.750 ;
      RECT 4.340 1.535 4.510 2.750 ;
      RECT 92.020 1.535 92.190 2.750 ;
      RECT 96.300 1.535 96.470 2.750 ;
      RECT -1.430 2.750 4.510 3.080 ;
      RECT 7.040 2.750 7.210 3.525 ;
      RECT 11.880 2.750 12.050 3.985 ;
      RECT 16.720 2.750 16.890 3.525 ;
      RECT 21.560 2.750 21.730 3.985 ;
      RECT 26.400 2.750 26.570 3.525 ;
      RECT 31.240 2.750 31.410 3.985 ;
      RECT 36.080 2.750 36.250 3.525 ;
      RECT 40.920 2.750 41.090 3.985 ;
      RECT 45.760 2.750 45.930 3.525 ;
      RECT 50.600 2.750 50.770 3.985 ;
      RECT 55.440 2.750 55.610 3.525 ;
      RECT 60.280 2.750 60.450 3.985 ;
      RECT 65.120 2.750 65.290 3.525 ;
      RECT 69.960 2.750 70.130 3.985 ;
      RECT 74.800 2.750 74.970 3.525 ;
      RECT 79.640 2.750 79.810 3.985 ;
      RECT 84.480 2.750 84.650 3.525 ;
      RECT 89.320 2.750 89.490 3.985 ;
      RECT 92.020 2.750 99.800 3.080 ;
      RECT -1.430 3.080 -1.100 7.040 ;
      RECT 99.470 3.080 99.800 7.040 ;
      RECT 14.020 4.365 14.190 6.835 ;
      RECT 18.860 4.365 19.030 6.835 ;
      RECT 33.380 4.365 33.550 6.835 ;
      RECT 38.220 4.365 38.390 6.835 ;
      RECT 52.740 4.365 52.910 6.835 ;
      RECT 57.580 4.365 57.750 6.835 ;
      RECT 72.100 4.365 72.270 6.835 ;
      RECT 76.940 4.365 77.110 6.835 ;
      RECT 91.460 4.365 91.630 6.835 ;
      RECT 9.180 4.825 9.350 6.835 ;
      RECT 23.700 4.825 23.870 6.835 ;
      RECT 28.540 4.825 28.710 6.835 ;
      RECT 43.060 4.825 43.230 6.835 ;
      RECT 47.900 4.825 48.070 6.835 ;
      RECT 62.420 4.825 62.590 6.835 ;
      RECT 67.260 4.825 67.430 6.835 ;
      RECT 81.780 4.825 81.950 6.835 ;
      RECT 86.620 4.825 86.790 6.835 ;
      RECT 4.900 5.285 5.070 6.835 ;
      RECT 9.740 5.285 9.910 6.835 ;
      RECT 14.580 5.285 14.750 6.835 ;
      RECT 19.420 5.285 19.590 6.835 ;
      RECT 24.260 5.285 24.430 6.835 ;
      RECT 29.100 5.285 29.270 6.835 ;
      RECT 33.940 5.285 34.110 6.835 ;
      RECT 38.780 5.285 38.950 6.835 ;
      RECT 43.620 5.285 43.790 6.835 ;
      RECT 48.460 5.285 48.630 6.835 ;
      RECT 53.300 5.285 53.470 6.835 ;
      RECT 58.140 5.285 58.310 6.835 ;
      RECT 62.980 5.285 63.150 6.835 ;
      RECT 67.820 5.285 67.990 6.835 ;
      RECT 72.660 5.285 72.830 6.835 ;
      RECT 77.500 5.285 77.670 6.835 ;
      RECT 82.340 5.285 82.510 6.835 ;
      RECT 87.180 5.285 87.350 6.835 ;
      RECT 0.060 5.825 0.230 7.040 ;
      RECT 4.340 5.825 4.510 7.040 ;
      RECT 92.020 5.825 92.190 7.040 ;
      RECT 96.300 5.825 96.470 7.040 ;
      RECT -1.430 7.040 4.510 7.370 ;
      RECT 7.040 7.040 7.210 7.815 ;
      RECT 11.880 7.040 12.050 8.275 ;
      RECT 16.720 7.040 16.890 7.815 ;
      RECT 21.560 7.040 21.730 8.275 ;
      RECT 26.400 7.040 26.570 7.815 ;
      RECT 31.240 7.040 31.410 8.275 ;
      RECT 36.080 7.040 36.250 7.815 ;
      RECT 40.920 7.040 41.090 8.275 ;
      RECT 45.760 7.040 45.930 7.815 ;
      RECT 50.600 7.040 50.770 8.275 ;
      RECT 55.440 7.040 55.610 7.815 ;
      RECT 60.280 7.040 60.450 8.275 ;
      RECT 65.120 7.040 65.290 7.815 ;
      RECT 69.960 7.040 70.130 8.275 ;
      RECT 74.800 7.040 74.970 7.815 ;
      RECT 79.640 7.040 79.810 8.275 ;
      RECT 84.480 7.040 84.650 7.815 ;
      RECT 89.320 7.040 89.490 8.275 ;
      RECT 92.020 7.040 99.800 7.370 ;
      RECT -1.430 7.370 -1.100 9.220 ;
      RECT 99.470 7.370 99.800 9.220 ;
      RECT -1.430 9.220 99.800 9.550 ;
    LAYER met1 ;
      RECT -1.430 -1.200 99.800 -0.870 ;
      RECT -1.430 -0.870 -1.100 9.220 ;
      RECT 99.470 -0.870 99.800 9.220 ;
      RECT 13.945 0.000 97.610 0.320 ;
      RECT 9.105 0.460 98.070 0.780 ;
      RECT 4.825 0.920 98.530 1.240 ;
      RECT 6.965 3.280 97.610 3.600 ;
      RECT 11.805 3.740 98.070 4.060 ;
      RECT 13.945 4.290 98.070 4.610 ;
      RECT 9.105 4.750 97.610 5.070 ;
      RECT 4.825 5.210 98.530 5.530 ;
      RECT 6.965 7.570 98.070 7.890 ;
      RECT 11.805 8.030 97.610 8.350 ;
      RECT -1.430 9.220 99.800 9.550 ;
    LAYER met2 ;
      RECT 98.210 -1.195 98.530 8.120 ;
      RECT 97.290 0.000 97.610 8.120 ;
      RECT 97.750 0.460 98.070 8.120 ;
  END
END cmp_latch

END LIBRARY
