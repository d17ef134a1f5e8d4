# written by dibso build from cmp_pair_n.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO cmp_pair_n
  CLASS BLOCK ;
  ORIGIN 1.660 1.360 ;
  FOREIGN cmp_pair_n ;
  SIZE 19.590 BY 27.620 ;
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
  PIN DN1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 13.720 24.600 14.020 25.200 ;
    END
  END DN1
  PIN DN2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 14.320 24.600 14.620 25.200 ;
    END
  END DN2
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 14.920 24.600 15.220 25.200 ;
    END
  END VBN
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 15.520 24.600 15.820 25.200 ;
    END
  END VSS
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
      RECT 5.245 9.405 5.535 9.695 ;
      RECT 7.175 9.405 7.465 9.695 ;
      RECT 5.310 9.695 5.470 15.350 ;
      RECT 7.240 9.695 7.400 15.350 ;
      RECT 3.315 10.005 3.605 10.295 ;
      RECT 9.105 10.005 9.395 10.295 ;
      RECT 3.380 10.295 3.540 15.350 ;
      RECT 9.170 10.295 9.330 15.350 ;
      RECT 1.935 10.605 2.225 10.895 ;
      RECT 3.865 10.605 4.155 10.895 ;
      RECT 5.795 10.605 6.085 10.895 ;
      RECT 7.725 10.605 8.015 10.895 ;
      RECT 2.000 10.895 2.160 15.350 ;
      RECT 3.930 10.895 4.090 15.350 ;
      RECT 5.860 10.895 6.020 15.350 ;
      RECT 7.790 10.895 7.950 15.350 ;
      RECT 0.070 11.350 0.230 15.550 ;
      RECT 1.450 11.350 1.610 15.550 ;
      RECT 9.720 11.350 9.880 15.550 ;
      RECT 11.100 11.350 11.260 15.550 ;
      RECT -1.530 15.550 1.610 15.810 ;
      RECT 2.640 15.550 2.900 15.810 ;
      RECT 4.570 15.550 4.830 15.810 ;
      RECT 6.500 15.550 6.760 15.810 ;
      RECT 8.430 15.550 8.690 15.810 ;
      RECT 9.720 15.550 17.800 15.810 ;
      RECT -1.530 15.810 -1.230 23.450 ;
      RECT 2.690 15.810 2.850 16.105 ;
      RECT 4.620 15.810 4.780 16.705 ;
      RECT 6.550 15.810 6.710 16.705 ;
      RECT 8.480 15.810 8.640 16.105 ;
      RECT 17.500 15.810 17.800 23.450 ;
      RECT 2.625 16.105 2.915 16.395 ;
      RECT 8.415 16.105 8.705 16.395 ;
      RECT 4.555 16.705 4.845 16.995 ;
      RECT 6.485 16.705 6.775 16.995 ;
      RECT 5.245 17.305 5.535 17.595 ;
      RECT 7.175 17.305 7.465 17.595 ;
      RECT 5.310 17.595 5.470 23.250 ;
      RECT 7.240 17.595 7.400 23.250 ;
      RECT 3.315 17.905 3.605 18.195 ;
      RECT 9.105 17.905 9.395 18.195 ;
      RECT 3.380 18.195 3.540 23.250 ;
      RECT 9.170 18.195 9.330 23.250 ;
      RECT 1.935 18.505 2.225 18.795 ;
      RECT 3.865 18.505 4.155 18.795 ;
      RECT 5.795 18.505 6.085 18.795 ;
      RECT 7.725 18.505 8.015 18.795 ;
      RECT 2.000 18.795 2.160 23.250 ;
      RECT 3.930 18.795 4.090 23.250 ;
      RECT 5.860 18.795 6.020 23.250 ;
      RECT 7.790 18.795 7.950 23.250 ;
      RECT 0.070 19.250 0.230 23.450 ;
      RECT 1.450 19.250 1.610 23.450 ;
      RECT 9.720 19.250 9.880 23.450 ;
      RECT 11.100 19.250 11.260 23.450 ;
      RECT -1.530 23.450 1.610 23.710 ;
      RECT 2.640 23.450 2.900 23.710 ;
      RECT 4.570 23.450 4.830 23.710 ;
      RECT 6.500 23.450 6.760 23.710 ;
      RECT 8.430 23.450 8.690 23.710 ;
      RECT 9.720 23.450 17.800 23.710 ;
      RECT -1.530 23.710 -1.230 25.830 ;
      RECT 2.690 23.710 2.850 24.005 ;
      RECT 4.620 23.710 4.780 24.605 ;
      RECT 6.550 23.710 6.710 24.605 ;
      RECT 8.480 23.710 8.640 24.005 ;
      RECT 17.500 23.710 17.800 25.830 ;
      RECT 2.625 24.005 2.915 24.295 ;
      RECT 8.415 24.005 8.705 24.295 ;
      RECT 4.555 24.605 4.845 24.895 ;
      RECT 6.485 24.605 6.775 24.895 ;
      RECT -1.530 25.830 17.800 26.130 ;
    LAYER Metal2 ;
      RECT 15.470 -1.280 15.870 -0.880 ;
      RECT 5.310 0.000 16.420 0.300 ;
      RECT 2.930 0.600 15.820 0.900 ;
      RECT 4.120 4.100 15.220 4.400 ;
      RECT 5.310 4.700 16.420 5.000 ;
      RECT 2.930 5.300 15.820 5.600 ;
      RECT 4.120 8.800 15.220 9.100 ;
      RECT 5.240 9.400 14.620 9.700 ;
      RECT 3.310 10.000 14.020 10.300 ;
      RECT 1.930 10.600 16.420 10.900 ;
      RECT 2.620 16.100 12.820 16.400 ;
      RECT 4.550 16.700 13.420 17.000 ;
      RECT 5.240 17.300 14.020 17.600 ;
      RECT 3.310 17.900 14.620 18.200 ;
      RECT 1.930 18.500 16.420 18.800 ;
      RECT 2.620 24.000 13.420 24.300 ;
      RECT 4.550 24.600 12.820 24.900 ;
    LAYER Metal3 ;
      RECT 15.520 -1.230 15.820 24.600 ;
      RECT 16.120 0.000 16.420 25.200 ;
      RECT 14.920 4.100 15.220 24.600 ;
      RECT 14.320 9.400 14.620 24.600 ;
      RECT 13.720 10.000 14.020 24.600 ;
      RECT 12.520 16.100 12.820 24.600 ;
      RECT 13.120 16.700 13.420 24.600 ;
  END
END cmp_pair_n

END LIBRARY
