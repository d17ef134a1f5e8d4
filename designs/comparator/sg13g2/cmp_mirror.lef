# written by dibso build from cmp_mirror.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO cmp_mirror
  CLASS BLOCK ;
  ORIGIN 1.870 1.570 ;
  FOREIGN cmp_mirror ;
  SIZE 26.390 BY 17.040 ;
  SYMMETRY X Y ;
  PIN DN1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 20.100 13.600 20.400 14.200 ;
    END
  END DN1
  PIN DN2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 20.700 13.600 21.000 14.200 ;
    END
  END DN2
  PIN OP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 21.300 13.600 21.600 14.200 ;
    END
  END OP
  PIN ON
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 21.900 13.600 22.200 14.200 ;
    END
  END ON
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 22.500 13.600 22.800 14.200 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT -1.530 -1.230 24.180 -0.930 ;
      RECT -1.530 -0.930 -1.230 5.350 ;
      RECT 23.880 -0.930 24.180 5.350 ;
      RECT 9.105 0.005 9.395 0.295 ;
      RECT 11.035 0.005 11.325 0.295 ;
      RECT 9.170 0.295 9.330 5.150 ;
      RECT 11.100 0.295 11.260 5.150 ;
      RECT 7.175 0.605 7.465 0.895 ;
      RECT 12.965 0.605 13.255 0.895 ;
      RECT 7.240 0.895 7.400 5.150 ;
      RECT 13.030 0.895 13.190 5.150 ;
      RECT 5.245 1.205 5.535 1.495 ;
      RECT 14.895 1.205 15.185 1.495 ;
      RECT 5.310 1.495 5.470 5.150 ;
      RECT 14.960 1.495 15.120 5.150 ;
      RECT 3.315 1.805 3.605 2.095 ;
      RECT 16.825 1.805 17.115 2.095 ;
      RECT 3.380 2.095 3.540 5.150 ;
      RECT 16.890 2.095 17.050 5.150 ;
      RECT 1.935 2.405 2.225 2.695 ;
      RECT 3.865 2.405 4.155 2.695 ;
      RECT 5.795 2.405 6.085 2.695 ;
      RECT 7.725 2.405 8.015 2.695 ;
      RECT 9.655 2.405 9.945 2.695 ;
      RECT 11.585 2.405 11.875 2.695 ;
      RECT 13.515 2.405 13.805 2.695 ;
      RECT 15.445 2.405 15.735 2.695 ;
      RECT 2.000 2.695 2.160 5.150 ;
      RECT 3.930 2.695 4.090 5.150 ;
      RECT 5.860 2.695 6.020 5.150 ;
      RECT 7.790 2.695 7.950 5.150 ;
      RECT 9.720 2.695 9.880 5.150 ;
      RECT 11.650 2.695 11.810 5.150 ;
      RECT 13.580 2.695 13.740 5.150 ;
      RECT 15.510 2.695 15.670 5.150 ;
      RECT 0.070 3.150 0.230 5.350 ;
      RECT 1.450 3.150 1.610 5.350 ;
      RECT 17.440 3.150 17.600 5.350 ;
      RECT 18.820 3.150 18.980 5.350 ;
      RECT -1.530 5.350 1.610 5.610 ;
      RECT 2.640 5.350 2.900 5.610 ;
      RECT 4.570 5.350 4.830 5.610 ;
      RECT 6.500 5.350 6.760 5.610 ;
      RECT 8.430 5.350 8.690 5.610 ;
      RECT 10.360 5.350 10.620 5.610 ;
      RECT 12.290 5.350 12.550 5.610 ;
      RECT 14.220 5.350 14.480 5.610 ;
      RECT 16.150 5.350 16.410 5.610 ;
      RECT 17.440 5.350 24.180 5.610 ;
      RECT -1.530 5.610 -1.230 12.450 ;
      RECT 2.690 5.610 2.850 5.905 ;
      RECT 4.620 5.610 4.780 5.905 ;
      RECT 6.550 5.610 6.710 6.505 ;
      RECT 8.480 5.610 8.640 6.505 ;
      RECT 10.410 5.610 10.570 6.505 ;
      RECT 12.340 5.610 12.500 6.505 ;
      RECT 14.270 5.610 14.430 5.905 ;
      RECT 16.200 5.610 16.360 5.905 ;
      RECT 23.880 5.610 24.180 12.450 ;
      RECT 2.625 5.905 2.915 6.195 ;
      RECT 4.555 5.905 4.845 6.195 ;
      RECT 14.205 5.905 14.495 6.195 ;
      RECT 16.135 5.905 16.425 6.195 ;
      RECT 6.485 6.505 6.775 6.795 ;
      RECT 8.415 6.505 8.705 6.795 ;
      RECT 10.345 6.505 10.635 6.795 ;
      RECT 12.275 6.505 12.565 6.795 ;
      RECT 9.105 7.105 9.395 7.395 ;
      RECT 11.035 7.105 11.325 7.395 ;
      RECT 9.170 7.395 9.330 12.250 ;
      RECT 11.100 7.395 11.260 12.250 ;
      RECT 7.175 7.705 7.465 7.995 ;
      RECT 12.965 7.705 13.255 7.995 ;
      RECT 7.240 7.995 7.400 12.250 ;
      RECT 13.030 7.995 13.190 12.250 ;
      RECT 5.245 8.305 5.535 8.595 ;
      RECT 14.895 8.305 15.185 8.595 ;
      RECT 5.310 8.595 5.470 12.250 ;
      RECT 14.960 8.595 15.120 12.250 ;
      RECT 3.315 8.905 3.605 9.195 ;
      RECT 16.825 8.905 17.115 9.195 ;
      RECT 3.380 9.195 3.540 12.250 ;
      RECT 16.890 9.195 17.050 12.250 ;
      RECT 1.935 9.505 2.225 9.795 ;
      RECT 3.865 9.505 4.155 9.795 ;
      RECT 5.795 9.505 6.085 9.795 ;
      RECT 7.725 9.505 8.015 9.795 ;
      RECT 9.655 9.505 9.945 9.795 ;
      RECT 11.585 9.505 11.875 9.795 ;
      RECT 13.515 9.505 13.805 9.795 ;
      RECT 15.445 9.505 15.735 9.795 ;
      RECT 2.000 9.795 2.160 12.250 ;
      RECT 3.930 9.795 4.090 12.250 ;
      RECT 5.860 9.795 6.020 12.250 ;
      RECT 7.790 9.795 7.950 12.250 ;
      RECT 9.720 9.795 9.880 12.250 ;
      RECT 11.650 9.795 11.810 12.250 ;
      RECT 13.580 9.795 13.740 12.250 ;
      RECT 15.510 9.795 15.670 12.250 ;
      RECT 0.070 10.250 0.230 12.450 ;
      RECT 1.450 10.250 1.610 12.450 ;
      RECT 17.440 10.250 17.600 12.450 ;
      RECT 18.820 10.250 18.980 12.450 ;
      RECT -1.530 12.450 1.610 12.710 ;
      RECT 2.640 12.450 2.900 12.710 ;
      RECT 4.570 12.450 4.830 12.710 ;
      RECT 6.500 12.450 6.760 12.710 ;
      RECT 8.430 12.450 8.690 12.710 ;
      RECT 10.360 12.450 10.620 12.710 ;
      RECT 12.290 12.450 12.550 12.710 ;
      RECT 14.220 12.450 14.480 12.710 ;
      RECT 16.150 12.450 16.410 12.710 ;
      RECT 17.440 12.450 24.180 12.710 ;
      RECT -1.530 12.710 -1.230 14.830 ;
      RECT 2.690 12.710 2.850 13.005 ;
      RECT 4.620 12.710 4.780 13.605 ;
      RECT 6.550 12.710 6.710 13.605 ;
      RECT 8.480 12.710 8.640 13.005 ;
      RECT 10.410 12.710 10.570 13.005 ;
      RECT 12.340 12.710 12.500 13.605 ;
      RECT 14.270 12.710 14.430 13.605 ;
      RECT 16.200 12.710 16.360 13.005 ;
      RECT 23.880 12.710 24.180 14.830 ;
      RECT 2.625 13.005 2.915 13.295 ;
      RECT 8.415 13.005 8.705 13.295 ;
      RECT 10.345 13.005 10.635 13.295 ;
      RECT 16.135 13.005 16.425 13.295 ;
      RECT 4.555 13.605 4.845 13.895 ;
      RECT 6.485 13.605 6.775 13.895 ;
      RECT 12.275 13.605 12.565 13.895 ;
      RECT 14.205 13.605 14.495 13.895 ;
      RECT -1.530 14.830 24.180 15.130 ;
    LAYER Metal2 ;
      RECT 22.450 -1.280 22.850 -0.880 ;
      RECT 9.100 0.000 22.200 0.300 ;
      RECT 7.170 0.600 21.000 0.900 ;
      RECT 5.240 1.200 21.600 1.500 ;
      RECT 3.310 1.800 20.400 2.100 ;
      RECT 1.930 2.400 22.800 2.700 ;
      RECT 2.620 5.900 20.400 6.200 ;
      RECT 6.480 6.500 21.000 6.800 ;
      RECT 9.100 7.100 20.400 7.400 ;
      RECT 7.170 7.700 22.200 8.000 ;
      RECT 5.240 8.300 21.000 8.600 ;
      RECT 3.310 8.900 21.600 9.200 ;
      RECT 1.930 9.500 22.800 9.800 ;
      RECT 2.620 13.000 20.400 13.300 ;
      RECT 4.550 13.600 21.000 13.900 ;
    LAYER Metal3 ;
      RECT 22.500 -1.230 22.800 13.600 ;
      RECT 21.900 0.000 22.200 13.600 ;
      RECT 20.700 0.600 21.000 13.600 ;
      RECT 21.300 1.200 21.600 13.600 ;
      RECT 20.100 1.800 20.400 13.600 ;
  END
END cmp_mirror

END LIBRARY
