# written by dibso build from cmp_pair_p.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO cmp_pair_p
  CLASS BLOCK ;
  ORIGIN 1.870 1.570 ;
  FOREIGN cmp_pair_p ;
  SIZE 20.010 BY 28.040 ;
  SYMMETRY X Y ;
  PIN INP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 12.520 24.600 12.820 25.200 ;
    END
  END INP
  PIN INN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 13.120 24.600 13.420 25.200 ;
    END
  END INN
  PIN DP1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 13.720 24.600 14.020 25.200 ;
    END
  END DP1
  PIN DP2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 14.320 24.600 14.620 25.200 ;
    END
  END DP2
  PIN VBP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 14.920 24.600 15.220 25.200 ;
    END
  END VBP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 15.520 24.600 15.820 25.200 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT -1.530 -1.230 17.800 -0.930 ;
      RECT -1.530 -0.930 -1.230 3.550 ;
      RECT 17.500 -0.930 17.800 3.550 ;
      RECT 5.315 0.005 5.605 0.295 ;
      RECT 8.245 0.005 8.535 0.295 ;
      RECT 5.380 0.295 5.540 3.350 ;
      RECT 8.310 0.295 8.470 3.350 ;
      RECT 2.935 0.605 3.225 0.895 ;
      RECT 5.865 0.605 6.155 0.895 ;
      RECT 3.000 0.895 3.160 3.350 ;
      RECT 5.930 0.895 6.090 3.350 ;
      RECT 0.070 1.350 0.230 3.550 ;
      RECT 2.450 1.350 2.610 3.550 ;
      RECT 8.860 1.350 9.020 3.550 ;
      RECT 11.240 1.350 11.400 3.550 ;
      RECT -1.530 3.550 2.610 3.810 ;
      RECT 4.140 3.550 4.400 3.810 ;
      RECT 7.070 3.550 7.330 3.810 ;
      RECT 8.860 3.550 17.800 3.810 ;
      RECT -1.530 3.810 -1.230 8.250 ;
      RECT 4.190 3.810 4.350 4.105 ;
      RECT 7.120 3.810 7.280 4.105 ;
      RECT 17.500 3.810 17.800 8.250 ;
      RECT 4.125 4.105 4.415 4.395 ;
      RECT 7.055 4.105 7.345 4.395 ;
      RECT 5.315 4.705 5.605 4.995 ;
      RECT 8.245 4.705 8.535 4.995 ;
      RECT 5.380 4.995 5.540 8.050 ;
      RECT 8.310 4.995 8.470 8.050 ;
      RECT 2.935 5.305 3.225 5.595 ;
      RECT 5.865 5.305 6.155 5.595 ;
      RECT 3.000 5.595 3.160 8.050 ;
      RECT 5.930 5.595 6.090 8.050 ;
      RECT 0.070 6.050 0.230 8.250 ;
      RECT 2.450 6.050 2.610 8.250 ;
      RECT 8.860 6.050 9.020 8.250 ;
      RECT 11.240 6.050 11.400 8.250 ;
      RECT -1.530 8.250 2.610 8.510 ;
      RECT 4.140 8.250 4.400 8.510 ;
      RECT 7.070 8.250 7.330 8.510 ;
      RECT 8.860 8.250 17.800 8.510 ;
      RECT -1.530 8.510 -1.230 15.550 ;
      RECT 4.190 8.510 4.350 8.805 ;
      RECT 7.120 8.510 7.280 8.805 ;
      RECT 17.500 8.510 17.800 15.550 ;
      RECT 4.125 8.805 4.415 9.095 ;
      RECT 7.055 8.805 7.345 9.095 ;
      RECT 3.745 9.405 4.035 9.695 ;
      RECT 5.175 9.405 5.465 9.695 ;
      RECT 3.810 9.695 3.970 15.350 ;
      RECT 5.240 9.695 5.400 15.350 ;
      RECT 2.315 10.005 2.605 10.295 ;
      RECT 6.605 10.005 6.895 10.295 ;
      RECT 2.380 10.295 2.540 15.350 ;
      RECT 6.670 10.295 6.830 15.350 ;
      RECT 1.435 10.605 1.725 10.895 ;
      RECT 2.865 10.605 3.155 10.895 ;
      RECT 4.295 10.605 4.585 10.895 ;
      RECT 5.725 10.605 6.015 10.895 ;
      RECT 1.500 10.895 1.660 15.350 ;
      RECT 2.930 10.895 3.090 15.350 ;
      RECT 4.360 10.895 4.520 15.350 ;
      RECT 5.790 10.895 5.950 15.350 ;
      RECT 0.070 11.350 0.230 15.550 ;
      RECT 0.950 11.350 1.110 15.550 ;
      RECT 7.220 11.350 7.380 15.550 ;
      RECT 8.100 11.350 8.260 15.550 ;
      RECT -1.530 15.550 1.110 15.810 ;
      RECT 1.890 15.550 2.150 15.810 ;
      RECT 3.320 15.550 3.580 15.810 ;
      RECT 4.750 15.550 5.010 15.810 ;
      RECT 6.180 15.550 6.440 15.810 ;
      RECT 7.220 15.550 17.800 15.810 ;
      RECT -1.530 15.810 -1.230 23.450 ;
      RECT 1.940 15.810 2.100 16.105 ;
      RECT 3.370 15.810 3.530 16.705 ;
      RECT 4.800 15.810 4.960 16.705 ;
      RECT 6.230 15.810 6.390 16.105 ;
      RECT 17.500 15.810 17.800 23.450 ;
      RECT 1.875 16.105 2.165 16.395 ;
      RECT 6.165 16.105 6.455 16.395 ;
      RECT 3.305 16.705 3.595 16.995 ;
      RECT 4.735 16.705 5.025 16.995 ;
      RECT 3.745 17.305 4.035 17.595 ;
      RECT 5.175 17.305 5.465 17.595 ;
      RECT 3.810 17.595 3.970 23.250 ;
      RECT 5.240 17.595 5.400 23.250 ;
      RECT 2.315 17.905 2.605 18.195 ;
      RECT 6.605 17.905 6.895 18.195 ;
      RECT 2.380 18.195 2.540 23.250 ;
      RECT 6.670 18.195 6.830 23.250 ;
      RECT 1.435 18.505 1.725 18.795 ;
      RECT 2.865 18.505 3.155 18.795 ;
      RECT 4.295 18.505 4.585 18.795 ;
      RECT 5.725 18.505 6.015 18.795 ;
      RECT 1.500 18.795 1.660 23.250 ;
      RECT 2.930 18.795 3.090 23.250 ;
      RECT 4.360 18.795 4.520 23.250 ;
      RECT 5.790 18.795 5.950 23.250 ;
      RECT 0.070 19.250 0.230 23.450 ;
      RECT 0.950 19.250 1.110 23.450 ;
      RECT 7.220 19.250 7.380 23.450 ;
      RECT 8.100 19.250 8.260 23.450 ;
      RECT -1.530 23.450 1.110 23.710 ;
      RECT 1.890 23.450 2.150 23.710 ;
      RECT 3.320 23.450 3.580 23.710 ;
      RECT 4.750 23.450 5.010 23.710 ;
      RECT 6.180 23.450 6.440 23.710 ;
      RECT 7.220 23.450 17.800 23.710 ;
      RECT -1.530 23.710 -1.230 25.830 ;
      RECT 1.940 23.710 2.100 24.005 ;
      RECT 3.370 23.710 3.530 24.605 ;
      RECT 4.800 23.710 4.960 24.605 ;
      RECT 6.230 23.710 6.390 24.005 ;
      RECT 17.500 23.710 17.800 25.830 ;
      RECT 1.875 24.005 2.165 24.295 ;
      RECT 6.165 24.005 6.455 24.295 ;
      RECT 3.305 24.605 3.595 24.895 ;
      RECT 4.735 24.605 5.025 24.895 ;
      RECT -1.530 25.830 17.800 26.130 ;
    LAYER Metal2 ;
      RECT 15.470 -1.280 15.870 -0.880 ;
      RECT 5.310 0.000 16.420 0.300 ;
      RECT 2.930 0.600 15.820 0.900 ;
      RECT 4.120 4.100 15.220 4.400 ;
      RECT 5.310 4.700 16.420 5.000 ;
      RECT 2.930 5.300 15.820 5.600 ;
      RECT 4.120 8.800 15.220 9.100 ;
      RECT 3.740 9.400 14.620 9.700 ;
      RECT 2.310 10.000 14.020 10.300 ;
      RECT 1.430 10.600 16.420 10.900 ;
      RECT 1.870 16.100 12.820 16.400 ;
      RECT 3.300 16.700 13.420 17.000 ;
      RECT 3.740 17.300 14.020 17.600 ;
      RECT 2.310 17.900 14.620 18.200 ;
      RECT 1.430 18.500 16.420 18.800 ;
      RECT 1.870 24.000 13.420 24.300 ;
      RECT 3.300 24.600 12.820 24.900 ;
    LAYER Metal3 ;
      RECT 15.520 -1.230 15.820 24.600 ;
      RECT 16.120 0.000 16.420 25.200 ;
      RECT 14.920 4.100 15.220 24.600 ;
      RECT 14.320 9.400 14.620 24.600 ;
      RECT 13.720 10.000 14.020 24.600 ;
      RECT 12.520 16.100 12.820 24.600 ;
      RECT 13.120 16.700 13.420 24.600 ;
  END
END cmp_pair_p

END LIBRARY
