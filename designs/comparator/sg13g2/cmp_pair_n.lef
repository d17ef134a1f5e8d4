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
  SIZE 19.590 BY 31.220 ;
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
  PIN DN1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 13.720 28.200 14.020 28.800 ;
    END
  END DN1
  PIN DN2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 14.320 28.200 14.620 28.800 ;
    END
  END DN2
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 14.920 28.200 15.220 28.800 ;
    END
  END VBN
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 15.520 28.200 15.820 28.800 ;
    END
  END VSS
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
      RECT 5.245 9.405 5.535 9.695 ;
      RECT 7.175 9.405 7.465 9.695 ;
      RECT 5.310 9.695 5.470 16.550 ;
      RECT 7.240 9.695 7.400 16.550 ;
      RECT 3.315 10.605 3.605 10.895 ;
      RECT 9.105 10.605 9.395 10.895 ;
      RECT 3.380 10.895 3.540 16.550 ;
      RECT 9.170 10.895 9.330 16.550 ;
      RECT 1.935 11.805 2.225 12.095 ;
      RECT 3.865 11.805 4.155 12.095 ;
      RECT 5.795 11.805 6.085 12.095 ;
      RECT 7.725 11.805 8.015 12.095 ;
      RECT 2.000 12.095 2.160 16.550 ;
      RECT 3.930 12.095 4.090 16.550 ;
      RECT 5.860 12.095 6.020 16.550 ;
      RECT 7.790 12.095 7.950 16.550 ;
      RECT 0.070 12.550 0.230 16.750 ;
      RECT 1.450 12.550 1.610 16.750 ;
      RECT 9.720 12.550 9.880 16.750 ;
      RECT 11.100 12.550 11.260 16.750 ;
      RECT -1.530 16.750 1.610 17.010 ;
      RECT 2.640 16.750 2.900 17.010 ;
      RECT 4.570 16.750 4.830 17.010 ;
      RECT 6.500 16.750 6.760 17.010 ;
      RECT 8.430 16.750 8.690 17.010 ;
      RECT 9.720 16.750 17.800 17.010 ;
      RECT -1.530 17.010 -1.230 26.450 ;
      RECT 2.690 17.010 2.850 17.305 ;
      RECT 4.620 17.010 4.780 18.505 ;
      RECT 6.550 17.010 6.710 18.505 ;
      RECT 8.480 17.010 8.640 17.305 ;
      RECT 17.500 17.010 17.800 26.450 ;
      RECT 2.625 17.305 2.915 17.595 ;
      RECT 8.415 17.305 8.705 17.595 ;
      RECT 4.555 18.505 4.845 18.795 ;
      RECT 6.485 18.505 6.775 18.795 ;
      RECT 5.245 19.105 5.535 19.395 ;
      RECT 7.175 19.105 7.465 19.395 ;
      RECT 5.310 19.395 5.470 26.250 ;
      RECT 7.240 19.395 7.400 26.250 ;
      RECT 3.315 20.305 3.605 20.595 ;
      RECT 9.105 20.305 9.395 20.595 ;
      RECT 3.380 20.595 3.540 26.250 ;
      RECT 9.170 20.595 9.330 26.250 ;
      RECT 1.935 21.505 2.225 21.795 ;
      RECT 3.865 21.505 4.155 21.795 ;
      RECT 5.795 21.505 6.085 21.795 ;
      RECT 7.725 21.505 8.015 21.795 ;
      RECT 2.000 21.795 2.160 26.250 ;
      RECT 3.930 21.795 4.090 26.250 ;
      RECT 5.860 21.795 6.020 26.250 ;
      RECT 7.790 21.795 7.950 26.250 ;
      RECT 0.070 22.250 0.230 26.450 ;
      RECT 1.450 22.250 1.610 26.450 ;
      RECT 9.720 22.250 9.880 26.450 ;
      RECT 11.100 22.250 11.260 26.450 ;
      RECT -1.530 26.450 1.610 26.710 ;
      RECT 2.640 26.450 2.900 26.710 ;
      RECT 4.570 26.450 4.830 26.710 ;
      RECT 6.500 26.450 6.760 26.710 ;
      RECT 8.430 26.450 8.690 26.710 ;
      RECT 9.720 26.450 17.800 26.710 ;
      RECT -1.530 26.710 -1.230 29.430 ;
      RECT 2.690 26.710 2.850 27.005 ;
      RECT 4.620 26.710 4.780 28.205 ;
      RECT 6.550 26.710 6.710 28.205 ;
      RECT 8.480 26.710 8.640 27.005 ;
      RECT 17.500 26.710 17.800 29.430 ;
      RECT 2.625 27.005 2.915 27.295 ;
      RECT 8.415 27.005 8.705 27.295 ;
      RECT 4.555 28.205 4.845 28.495 ;
      RECT 6.485 28.205 6.775 28.495 ;
      RECT -1.530 29.430 17.800 29.730 ;
    LAYER Metal2 ;
      RECT 15.470 -1.280 15.870 -0.880 ;
      RECT 2.930 0.000 15.820 0.300 ;
      RECT 5.310 0.600 16.420 0.900 ;
      RECT 4.120 4.100 15.220 4.400 ;
      RECT 2.930 4.700 15.820 5.000 ;
      RECT 5.310 5.300 16.420 5.600 ;
      RECT 4.120 8.800 15.220 9.100 ;
      RECT 5.240 9.400 14.620 9.700 ;
      RECT 3.310 10.600 14.020 10.900 ;
      RECT 1.930 11.800 16.420 12.100 ;
      RECT 2.620 17.300 12.820 17.600 ;
      RECT 4.550 18.500 13.420 18.800 ;
      RECT 5.240 19.100 14.020 19.400 ;
      RECT 3.310 20.300 14.620 20.600 ;
      RECT 1.930 21.500 16.420 21.800 ;
      RECT 2.620 27.000 13.420 27.300 ;
      RECT 4.550 28.200 12.820 28.500 ;
    LAYER Metal3 ;
      RECT 15.520 -1.230 15.820 28.200 ;
      RECT 16.120 0.600 16.420 28.800 ;
      RECT 14.920 4.100 15.220 28.200 ;
      RECT 14.320 9.400 14.620 28.200 ;
      RECT 13.720 10.600 14.020 28.200 ;
      RECT 12.520 17.300 12.820 28.200 ;
      RECT 13.120 18.500 13.420 28.200 ;
  END
END cmp_pair_n

END LIBRARY
