# written by dibso build from cmp_latch.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO cmp_latch
  CLASS BLOCK ;
  ORIGIN 1.660 1.360 ;
  FOREIGN cmp_latch ;
  SIZE 64.630 BY 11.220 ;
  SYMMETRY X Y ;
  PIN OP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 59.960 8.200 60.260 8.800 ;
    END
  END OP
  PIN ON
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 60.560 8.200 60.860 8.800 ;
    END
  END ON
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 61.160 8.200 61.460 8.800 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -1.530 -1.230 62.840 -0.930 ;
      RECT -1.530 -0.930 -1.230 2.650 ;
      RECT 62.540 -0.930 62.840 2.650 ;
      RECT 14.245 0.005 14.535 0.295 ;
      RECT 19.175 0.005 19.465 0.295 ;
      RECT 33.965 0.005 34.255 0.295 ;
      RECT 38.895 0.005 39.185 0.295 ;
      RECT 53.685 0.005 53.975 0.295 ;
      RECT 14.310 0.295 14.470 2.450 ;
      RECT 19.240 0.295 19.400 2.450 ;
      RECT 34.030 0.295 34.190 2.450 ;
      RECT 38.960 0.295 39.120 2.450 ;
      RECT 53.750 0.295 53.910 2.450 ;
      RECT 9.315 0.605 9.605 0.895 ;
      RECT 24.105 0.605 24.395 0.895 ;
      RECT 29.035 0.605 29.325 0.895 ;
      RECT 43.825 0.605 44.115 0.895 ;
      RECT 48.755 0.605 49.045 0.895 ;
      RECT 9.380 0.895 9.540 2.450 ;
      RECT 24.170 0.895 24.330 2.450 ;
      RECT 29.100 0.895 29.260 2.450 ;
      RECT 43.890 0.895 44.050 2.450 ;
      RECT 48.820 0.895 48.980 2.450 ;
      RECT 4.935 1.205 5.225 1.495 ;
      RECT 9.865 1.205 10.155 1.495 ;
      RECT 14.795 1.205 15.085 1.495 ;
      RECT 19.725 1.205 20.015 1.495 ;
      RECT 24.655 1.205 24.945 1.495 ;
      RECT 29.585 1.205 29.875 1.495 ;
      RECT 34.515 1.205 34.805 1.495 ;
      RECT 39.445 1.205 39.735 1.495 ;
      RECT 44.375 1.205 44.665 1.495 ;
      RECT 49.305 1.205 49.595 1.495 ;
      RECT 5.000 1.495 5.160 2.450 ;
      RECT 9.930 1.495 10.090 2.450 ;
      RECT 14.860 1.495 15.020 2.450 ;
      RECT 19.790 1.495 19.950 2.450 ;
      RECT 24.720 1.495 24.880 2.450 ;
      RECT 29.650 1.495 29.810 2.450 ;
      RECT 34.580 1.495 34.740 2.450 ;
      RECT 39.510 1.495 39.670 2.450 ;
      RECT 44.440 1.495 44.600 2.450 ;
      RECT 49.370 1.495 49.530 2.450 ;
      RECT 0.070 1.950 0.230 2.650 ;
      RECT 4.450 1.950 4.610 2.650 ;
      RECT 54.300 1.950 54.460 2.650 ;
      RECT 58.680 1.950 58.840 2.650 ;
      RECT -1.530 2.650 4.610 2.910 ;
      RECT 7.140 2.650 7.400 2.910 ;
      RECT 12.070 2.650 12.330 2.910 ;
      RECT 17.000 2.650 17.260 2.910 ;
      RECT 21.930 2.650 22.190 2.910 ;
      RECT 26.860 2.650 27.120 2.910 ;
      RECT 31.790 2.650 32.050 2.910 ;
      RECT 36.720 2.650 36.980 2.910 ;
      RECT 41.650 2.650 41.910 2.910 ;
      RECT 46.580 2.650 46.840 2.910 ;
      RECT 51.510 2.650 51.770 2.910 ;
      RECT 54.300 2.650 62.840 2.910 ;
      RECT -1.530 2.910 -1.230 7.050 ;
      RECT 7.190 2.910 7.350 3.205 ;
      RECT 12.120 2.910 12.280 3.805 ;
      RECT 17.050 2.910 17.210 3.205 ;
      RECT 21.980 2.910 22.140 3.805 ;
      RECT 26.910 2.910 27.070 3.205 ;
      RECT 31.840 2.910 32.000 3.805 ;
      RECT 36.770 2.910 36.930 3.205 ;
      RECT 41.700 2.910 41.860 3.805 ;
      RECT 46.630 2.910 46.790 3.205 ;
      RECT 51.560 2.910 51.720 3.805 ;
      RECT 62.540 2.910 62.840 7.050 ;
      RECT 7.125 3.205 7.415 3.495 ;
      RECT 16.985 3.205 17.275 3.495 ;
      RECT 26.845 3.205 27.135 3.495 ;
      RECT 36.705 3.205 36.995 3.495 ;
      RECT 46.565 3.205 46.855 3.495 ;
      RECT 12.055 3.805 12.345 4.095 ;
      RECT 21.915 3.805 22.205 4.095 ;
      RECT 31.775 3.805 32.065 4.095 ;
      RECT 41.635 3.805 41.925 4.095 ;
      RECT 51.495 3.805 51.785 4.095 ;
      RECT 14.245 4.405 14.535 4.695 ;
      RECT 19.175 4.405 19.465 4.695 ;
      RECT 33.965 4.405 34.255 4.695 ;
      RECT 38.895 4.405 39.185 4.695 ;
      RECT 53.685 4.405 53.975 4.695 ;
      RECT 14.310 4.695 14.470 6.850 ;
      RECT 19.240 4.695 19.400 6.850 ;
      RECT 34.030 4.695 34.190 6.850 ;
      RECT 38.960 4.695 39.120 6.850 ;
      RECT 53.750 4.695 53.910 6.850 ;
      RECT 9.315 5.005 9.605 5.295 ;
      RECT 24.105 5.005 24.395 5.295 ;
      RECT 29.035 5.005 29.325 5.295 ;
      RECT 43.825 5.005 44.115 5.295 ;
      RECT 48.755 5.005 49.045 5.295 ;
      RECT 9.380 5.295 9.540 6.850 ;
      RECT 24.170 5.295 24.330 6.850 ;
      RECT 29.100 5.295 29.260 6.850 ;
      RECT 43.890 5.295 44.050 6.850 ;
      RECT 48.820 5.295 48.980 6.850 ;
      RECT 4.935 5.605 5.225 5.895 ;
      RECT 9.865 5.605 10.155 5.895 ;
      RECT 14.795 5.605 15.085 5.895 ;
      RECT 19.725 5.605 20.015 5.895 ;
      RECT 24.655 5.605 24.945 5.895 ;
      RECT 29.585 5.605 29.875 5.895 ;
      RECT 34.515 5.605 34.805 5.895 ;
      RECT 39.445 5.605 39.735 5.895 ;
      RECT 44.375 5.605 44.665 5.895 ;
      RECT 49.305 5.605 49.595 5.895 ;
      RECT 5.000 5.895 5.160 6.850 ;
      RECT 9.930 5.895 10.090 6.850 ;
      RECT 14.860 5.895 15.020 6.850 ;
      RECT 19.790 5.895 19.950 6.850 ;
      RECT 24.720 5.895 24.880 6.850 ;
      RECT 29.650 5.895 29.810 6.850 ;
      RECT 34.580 5.895 34.740 6.850 ;
      RECT 39.510 5.895 39.670 6.850 ;
      RECT 44.440 5.895 44.600 6.850 ;
      RECT 49.370 5.895 49.530 6.850 ;
      RECT 0.070 6.350 0.230 7.050 ;
      RECT 4.450 6.350 4.610 7.050 ;
      RECT 54.300 6.350 54.460 7.050 ;
      RECT 58.680 6.350 58.840 7.050 ;
      RECT -1.530 7.050 4.610 7.310 ;
      RECT 7.140 7.050 7.400 7.310 ;
      RECT 12.070 7.050 12.330 7.310 ;
      RECT 17.000 7.050 17.260 7.310 ;
      RECT 21.930 7.050 22.190 7.310 ;
      RECT 26.860 7.050 27.120 7.310 ;
      RECT 31.790 7.050 32.050 7.310 ;
      RECT 36.720 7.050 36.980 7.310 ;
      RECT 41.650 7.050 41.910 7.310 ;
      RECT 46.580 7.050 46.840 7.310 ;
      RECT 51.510 7.050 51.770 7.310 ;
      RECT 54.300 7.050 62.840 7.310 ;
      RECT -1.530 7.310 -1.230 9.430 ;
      RECT 7.190 7.310 7.350 7.605 ;
      RECT 12.120 7.310 12.280 8.205 ;
      RECT 17.050 7.310 17.210 7.605 ;
      RECT 21.980 7.310 22.140 8.205 ;
      RECT 26.910 7.310 27.070 7.605 ;
      RECT 31.840 7.310 32.000 8.205 ;
      RECT 36.770 7.310 36.930 7.605 ;
      RECT 41.700 7.310 41.860 8.205 ;
      RECT 46.630 7.310 46.790 7.605 ;
      RECT 51.560 7.310 51.720 8.205 ;
      RECT 62.540 7.310 62.840 9.430 ;
      RECT 7.125 7.605 7.415 7.895 ;
      RECT 16.985 7.605 17.275 7.895 ;
      RECT 26.845 7.605 27.135 7.895 ;
      RECT 36.705 7.605 36.995 7.895 ;
      RECT 46.565 7.605 46.855 7.895 ;
      RECT 12.055 8.205 12.345 8.495 ;
      RECT 21.915 8.205 22.205 8.495 ;
      RECT 31.775 8.205 32.065 8.495 ;
      RECT 41.635 8.205 41.925 8.495 ;
      RECT 51.495 8.205 51.785 8.495 ;
      RECT -1.530 9.430 62.840 9.730 ;
    LAYER Metal2 ;
      RECT 61.110 -1.280 61.510 -0.880 ;
      RECT 14.240 0.000 60.260 0.300 ;
      RECT 9.310 0.600 60.860 0.900 ;
      RECT 4.930 1.200 61.460 1.500 ;
      RECT 7.120 3.200 60.260 3.500 ;
      RECT 12.050 3.800 60.860 4.100 ;
      RECT 14.240 4.400 60.860 4.700 ;
      RECT 9.310 5.000 60.260 5.300 ;
      RECT 4.930 5.600 61.460 5.900 ;
      RECT 7.120 7.600 60.860 7.900 ;
      RECT 12.050 8.200 60.260 8.500 ;
    LAYER Metal3 ;
      RECT 61.160 -1.230 61.460 8.200 ;
      RECT 59.960 0.000 60.260 8.200 ;
      RECT 60.560 0.600 60.860 8.200 ;
  END
END cmp_latch

END LIBRARY
