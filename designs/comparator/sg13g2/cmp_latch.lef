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
  SIZE 64.630 BY 12.420 ;
  SYMMETRY X Y ;
  PIN OP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 59.960 9.400 60.260 10.000 ;
    END
  END OP
  PIN ON
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 60.560 9.400 60.860 10.000 ;
    END
  END ON
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 61.160 9.400 61.460 10.000 ;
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
      RECT 4.935 0.605 5.225 0.895 ;
      RECT 9.865 0.605 10.155 0.895 ;
      RECT 14.795 0.605 15.085 0.895 ;
      RECT 19.725 0.605 20.015 0.895 ;
      RECT 24.655 0.605 24.945 0.895 ;
      RECT 29.585 0.605 29.875 0.895 ;
      RECT 34.515 0.605 34.805 0.895 ;
      RECT 39.445 0.605 39.735 0.895 ;
      RECT 44.375 0.605 44.665 0.895 ;
      RECT 49.305 0.605 49.595 0.895 ;
      RECT 5.000 0.895 5.160 2.450 ;
      RECT 9.930 0.895 10.090 2.450 ;
      RECT 14.860 0.895 15.020 2.450 ;
      RECT 19.790 0.895 19.950 2.450 ;
      RECT 24.720 0.895 24.880 2.450 ;
      RECT 29.650 0.895 29.810 2.450 ;
      RECT 34.580 0.895 34.740 2.450 ;
      RECT 39.510 0.895 39.670 2.450 ;
      RECT 44.440 0.895 44.600 2.450 ;
      RECT 49.370 0.895 49.530 2.450 ;
      RECT 9.315 1.205 9.605 1.495 ;
      RECT 24.105 1.205 24.395 1.495 ;
      RECT 29.035 1.205 29.325 1.495 ;
      RECT 43.825 1.205 44.115 1.495 ;
      RECT 48.755 1.205 49.045 1.495 ;
      RECT 9.380 1.495 9.540 2.450 ;
      RECT 24.170 1.495 24.330 2.450 ;
      RECT 29.100 1.495 29.260 2.450 ;
      RECT 43.890 1.495 44.050 2.450 ;
      RECT 48.820 1.495 48.980 2.450 ;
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
      RECT -1.530 2.910 -1.230 7.650 ;
      RECT 7.190 2.910 7.350 3.205 ;
      RECT 12.120 2.910 12.280 4.405 ;
      RECT 17.050 2.910 17.210 3.205 ;
      RECT 21.980 2.910 22.140 4.405 ;
      RECT 26.910 2.910 27.070 3.205 ;
      RECT 31.840 2.910 32.000 4.405 ;
      RECT 36.770 2.910 36.930 3.205 ;
      RECT 41.700 2.910 41.860 4.405 ;
      RECT 46.630 2.910 46.790 3.205 ;
      RECT 51.560 2.910 51.720 4.405 ;
      RECT 62.540 2.910 62.840 7.650 ;
      RECT 7.125 3.205 7.415 3.495 ;
      RECT 16.985 3.205 17.275 3.495 ;
      RECT 26.845 3.205 27.135 3.495 ;
      RECT 36.705 3.205 36.995 3.495 ;
      RECT 46.565 3.205 46.855 3.495 ;
      RECT 12.055 4.405 12.345 4.695 ;
      RECT 21.915 4.405 22.205 4.695 ;
      RECT 31.775 4.405 32.065 4.695 ;
      RECT 41.635 4.405 41.925 4.695 ;
      RECT 51.495 4.405 51.785 4.695 ;
      RECT 14.245 5.005 14.535 5.295 ;
      RECT 19.175 5.005 19.465 5.295 ;
      RECT 33.965 5.005 34.255 5.295 ;
      RECT 38.895 5.005 39.185 5.295 ;
      RECT 53.685 5.005 53.975 5.295 ;
      RECT 14.310 5.295 14.470 7.450 ;
      RECT 19.240 5.295 19.400 7.450 ;
      RECT 34.030 5.295 34.190 7.450 ;
      RECT 38.960 5.295 39.120 7.450 ;
      RECT 53.750 5.295 53.910 7.450 ;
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
      RECT 5.000 5.895 5.160 7.450 ;
      RECT 9.930 5.895 10.090 7.450 ;
      RECT 14.860 5.895 15.020 7.450 ;
      RECT 19.790 5.895 19.950 7.450 ;
      RECT 24.720 5.895 24.880 7.450 ;
      RECT 29.650 5.895 29.810 7.450 ;
      RECT 34.580 5.895 34.740 7.450 ;
      RECT 39.510 5.895 39.670 7.450 ;
      RECT 44.440 5.895 44.600 7.450 ;
      RECT 49.370 5.895 49.530 7.450 ;
      RECT 9.315 6.205 9.605 6.495 ;
      RECT 24.105 6.205 24.395 6.495 ;
      RECT 29.035 6.205 29.325 6.495 ;
      RECT 43.825 6.205 44.115 6.495 ;
      RECT 48.755 6.205 49.045 6.495 ;
      RECT 9.380 6.495 9.540 7.450 ;
      RECT 24.170 6.495 24.330 7.450 ;
      RECT 29.100 6.495 29.260 7.450 ;
      RECT 43.890 6.495 44.050 7.450 ;
      RECT 48.820 6.495 48.980 7.450 ;
      RECT 0.070 6.950 0.230 7.650 ;
      RECT 4.450 6.950 4.610 7.650 ;
      RECT 54.300 6.950 54.460 7.650 ;
      RECT 58.680 6.950 58.840 7.650 ;
      RECT -1.530 7.650 4.610 7.910 ;
      RECT 7.140 7.650 7.400 7.910 ;
      RECT 12.070 7.650 12.330 7.910 ;
      RECT 17.000 7.650 17.260 7.910 ;
      RECT 21.930 7.650 22.190 7.910 ;
      RECT 26.860 7.650 27.120 7.910 ;
      RECT 31.790 7.650 32.050 7.910 ;
      RECT 36.720 7.650 36.980 7.910 ;
      RECT 41.650 7.650 41.910 7.910 ;
      RECT 46.580 7.650 46.840 7.910 ;
      RECT 51.510 7.650 51.770 7.910 ;
      RECT 54.300 7.650 62.840 7.910 ;
      RECT -1.530 7.910 -1.230 10.630 ;
      RECT 7.190 7.910 7.350 8.205 ;
      RECT 12.120 7.910 12.280 9.405 ;
      RECT 17.050 7.910 17.210 8.205 ;
      RECT 21.980 7.910 22.140 9.405 ;
      RECT 26.910 7.910 27.070 8.205 ;
      RECT 31.840 7.910 32.000 9.405 ;
      RECT 36.770 7.910 36.930 8.205 ;
      RECT 41.700 7.910 41.860 9.405 ;
      RECT 46.630 7.910 46.790 8.205 ;
      RECT 51.560 7.910 51.720 9.405 ;
      RECT 62.540 7.910 62.840 10.630 ;
      RECT 7.125 8.205 7.415 8.495 ;
      RECT 16.985 8.205 17.275 8.495 ;
      RECT 26.845 8.205 27.135 8.495 ;
      RECT 36.705 8.205 36.995 8.495 ;
      RECT 46.565 8.205 46.855 8.495 ;
      RECT 12.055 9.405 12.345 9.695 ;
      RECT 21.915 9.405 22.205 9.695 ;
      RECT 31.775 9.405 32.065 9.695 ;
      RECT 41.635 9.405 41.925 9.695 ;
      RECT 51.495 9.405 51.785 9.695 ;
      RECT -1.530 10.630 62.840 10.930 ;
    LAYER Metal2 ;
      RECT 61.110 -1.280 61.510 -0.880 ;
      RECT 14.240 0.000 60.260 0.300 ;
      RECT 4.930 0.600 61.460 0.900 ;
      RECT 9.310 1.200 60.860 1.500 ;
      RECT 7.120 3.200 60.260 3.500 ;
      RECT 12.050 4.400 60.860 4.700 ;
      RECT 14.240 5.000 60.860 5.300 ;
      RECT 4.930 5.600 61.460 5.900 ;
      RECT 9.310 6.200 60.260 6.500 ;
      RECT 7.120 8.200 60.860 8.500 ;
      RECT 12.050 9.400 60.260 9.700 ;
    LAYER Metal3 ;
      RECT 61.160 -1.230 61.460 9.400 ;
      RECT 59.960 0.000 60.260 9.400 ;
      RECT 60.560 1.200 60.860 9.400 ;
  END
END cmp_latch

END LIBRARY
