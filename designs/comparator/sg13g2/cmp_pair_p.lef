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
  SIZE 20.010 BY 31.640 ;
  SYMMETRY X Y ;
  PIN INP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 12.520 28.200 12.820 28.800 ;
    END
  END INP
  PIN INN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 13.120 28.200 13.420 28.800 ;
    END
  END INN
  PIN DP1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 13.720 28.200 14.020 28.800 ;
    END
  END DP1
  PIN DP2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 14.320 28.200 14.620 28.800 ;
    END
  END DP2
  PIN VBP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 14.920 28.200 15.220 28.800 ;
    END
  END VBP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 15.520 28.200 15.820 28.800 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT -1.530 -1.230 17.800 -0.930 ;
      RECT -1.530 -0.930 -1.230 3.550 ;
      RECT 17.500 -0.930 17.800 3.550 ;
      RECT 2.935 0.005 3.225 0.295 ;
      RECT 5.865 0.005 6.155 0.295 ;
      RECT 3.000 0.295 3.160 3.350 ;
      RECT 5.930 0.295 6.090 3.350 ;
      RECT 5.315 0.605 5.605 0.895 ;
      RECT 8.245 0.605 8.535 0.895 ;
      RECT 5.380 0.895 5.540 3.350 ;
      RECT 8.310 0.895 8.470 3.350 ;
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
      RECT 2.935 4.705 3.225 4.995 ;
      RECT 5.865 4.705 6.155 4.995 ;
      RECT 3.000 4.995 3.160 8.050 ;
      RECT 5.930 4.995 6.090 8.050 ;
      RECT 5.315 5.305 5.605 5.595 ;
      RECT 8.245 5.305 8.535 5.595 ;
      RECT 5.380 5.595 5.540 8.050 ;
      RECT 8.310 5.595 8.470 8.050 ;
      RECT 0.070 6.050 0.230 8.250 ;
      RECT 2.450 6.050 2.610 8.250 ;
      RECT 8.860 6.050 9.020 8.250 ;
      RECT 11.240 6.050 11.400 8.250 ;
      RECT -1.530 8.250 2.610 8.510 ;
      RECT 4.140 8.250 4.400 8.510 ;
      RECT 7.070 8.250 7.330 8.510 ;
      RECT 8.860 8.250 17.800 8.510 ;
      RECT -1.530 8.510 -1.230 16.750 ;
      RECT 4.190 8.510 4.350 8.805 ;
      RECT 7.120 8.510 7.280 8.805 ;
      RECT 17.500 8.510 17.800 16.750 ;
      RECT 4.125 8.805 4.415 9.095 ;
      RECT 7.055 8.805 7.345 9.095 ;
      RECT 3.745 9.405 4.035 9.695 ;
      RECT 5.175 9.405 5.465 9.695 ;
      RECT 3.810 9.695 3.970 16.550 ;
      RECT 5.240 9.695 5.400 16.550 ;
      RECT 2.315 10.605 2.605 10.895 ;
      RECT 6.605 10.605 6.895 10.895 ;
      RECT 2.380 10.895 2.540 16.550 ;
      RECT 6.670 10.895 6.830 16.550 ;
      RECT 1.435 11.805 1.725 12.095 ;
      RECT 2.865 11.805 3.155 12.095 ;
      RECT 4.295 11.805 4.585 12.095 ;
      RECT 5.725 11.805 6.015 12.095 ;
      RECT 1.500 12.095 1.660 16.550 ;
      RECT 2.930 12.095 3.090 16.550 ;
      RECT 4.360 12.095 4.520 16.550 ;
      RECT 5.790 12.095 5.950 16.550 ;
      RECT 0.070 12.550 0.230 16.750 ;
      RECT 0.950 12.550 1.110 16.750 ;
      RECT 7.220 12.550 7.380 16.750 ;
      RECT 8.100 12.550 8.260 16.750 ;
      RECT -1.530 16.750 1.110 17.010 ;
      RECT 1.890 16.750 2.150 17.010 ;
      RECT 3.320 16.750 3.580 17.010 ;
      RECT 4.750 16.750 5.010 17.010 ;
      RECT 6.180 16.750 6.440 17.010 ;
      RECT 7.220 16.750 17.800 17.010 ;
      RECT -1.530 17.010 -1.230 26.450 ;
      RECT 1.940 17.010 2.100 17.305 ;
      RECT 3.370 17.010 3.530 18.505 ;
      RECT 4.800 17.010 4.960 18.505 ;
      RECT 6.230 17.010 6.390 17.305 ;
      RECT 17.500 17.010 17.800 26.450 ;
      RECT 1.875 17.305 2.165 17.595 ;
      RECT 6.165 17.305 6.455 17.595 ;
      RECT 3.305 18.505 3.595 18.795 ;
      RECT 4.735 18.505 5.025 18.795 ;
      RECT 3.745 19.105 4.035 19.395 ;
      RECT 5.175 19.105 5.465 19.395 ;
      RECT 3.810 19.395 3.970 26.250 ;
      RECT 5.240 19.395 5.400 26.250 ;
      RECT 2.315 20.305 2.605 20.595 ;
      RECT 6.605 20.305 6.895 20.595 ;
      RECT 2.380 20.595 2.540 26.250 ;
      RECT 6.670 20.595 6.830 26.250 ;
      RECT 1.435 21.505 1.725 21.795 ;
      RECT 2.865 21.505 3.155 21.795 ;
      RECT 4.295 21.505 4.585 21.795 ;
      RECT 5.725 21.505 6.015 21.795 ;
      RECT 1.500 21.795 1.660 26.250 ;
      RECT 2.930 21.795 3.090 26.250 ;
      RECT 4.360 21.795 4.520 26.250 ;
      RECT 5.790 21.795 5.950 26.250 ;
      RECT 0.070 22.250 0.230 26.450 ;
      RECT 0.950 22.250 1.110 26.450 ;
      RECT 7.220 22.250 7.380 26.450 ;
      RECT 8.100 22.250 8.260 26.450 ;
      RECT -1.530 26.450 1.110 26.710 ;
      RECT 1.890 26.450 2.150 26.710 ;
      RECT 3.320 26.450 3.580 26.710 ;
      RECT 4.750 26.450 5.010 26.710 ;
      RECT 6.180 26.450 6.440 26.710 ;
      RECT 7.220 26.450 17.800 26.710 ;
      RECT -1.530 26.710 -1.230 29.430 ;
      RECT 1.940 26.710 2.100 27.005 ;
      RECT 3.370 26.710 3.530 28.205 ;
      RECT 4.800 26.710 4.960 28.205 ;
      RECT 6.230 26.710 6.390 27.005 ;
      RECT 17.500 26.710 17.800 29.430 ;
      RECT 1.875 27.005 2.165 27.295 ;
      RECT 6.165 27.005 6.455 27.295 ;
      RECT 3.305 28.205 3.595 28.495 ;
      RECT 4.735 28.205 5.025 28.495 ;
      RECT -1.530 29.430 17.800 29.730 ;
    LAYER Metal2 ;
      RECT 15.470 -1.280 15.870 -0.880 ;
      RECT 2.930 0.000 15.820 0.300 ;
      RECT 5.310 0.600 16.420 0.900 ;
      RECT 4.120 4.100 15.220 4.400 ;
      RECT 2.930 4.700 15.820 5.000 ;
      RECT 5.310 5.300 16.420 5.600 ;
      RECT 4.120 8.800 15.220 9.100 ;
      RECT 3.740 9.400 14.620 9.700 ;
      RECT 2.310 10.600 14.020 10.900 ;
      RECT 1.430 11.800 16.420 12.100 ;
      RECT 1.870 17.300 12.820 17.600 ;
      RECT 3.300 18.500 13.420 18.800 ;
      RECT 3.740 19.100 14.020 19.400 ;
      RECT 2.310 20.300 14.620 20.600 ;
      RECT 1.430 21.500 16.420 21.800 ;
      RECT 1.870 27.000 13.420 27.300 ;
      RECT 3.300 28.200 12.820 28.500 ;
    LAYER Metal3 ;
      RECT 15.520 -1.230 15.820 28.200 ;
      RECT 16.120 0.600 16.420 28.800 ;
      RECT 14.920 4.100 15.220 28.200 ;
      RECT 14.320 9.400 14.620 28.200 ;
      RECT 13.720 10.600 14.020 28.200 ;
      RECT 12.520 17.300 12.820 28.200 ;
      RECT 13.120 18.500 13.420 28.200 ;
  END
END cmp_pair_p

END LIBRARY
