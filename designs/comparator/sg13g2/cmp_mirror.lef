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
  SIZE 26.390 BY 20.640 ;
  SYMMETRY X Y ;
  PIN DN1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 20.100 17.200 20.400 17.800 ;
    END
  END DN1
  PIN DN2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 20.700 17.200 21.000 17.800 ;
    END
  END DN2
  PIN OP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 21.300 17.200 21.600 17.800 ;
    END
  END OP
  PIN ON
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 21.900 17.200 22.200 17.800 ;
    END
  END ON
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 22.500 17.200 22.800 17.800 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT -1.530 -1.230 24.180 -0.930 ;
      RECT -1.530 -0.930 -1.230 6.550 ;
      RECT 23.880 -0.930 24.180 6.550 ;
      RECT 9.105 0.005 9.395 0.295 ;
      RECT 11.035 0.005 11.325 0.295 ;
      RECT 9.170 0.295 9.330 6.350 ;
      RECT 11.100 0.295 11.260 6.350 ;
      RECT 7.175 1.205 7.465 1.495 ;
      RECT 12.965 1.205 13.255 1.495 ;
      RECT 7.240 1.495 7.400 6.350 ;
      RECT 13.030 1.495 13.190 6.350 ;
      RECT 5.245 2.405 5.535 2.695 ;
      RECT 14.895 2.405 15.185 2.695 ;
      RECT 5.310 2.695 5.470 6.350 ;
      RECT 14.960 2.695 15.120 6.350 ;
      RECT 1.935 3.005 2.225 3.295 ;
      RECT 3.865 3.005 4.155 3.295 ;
      RECT 5.795 3.005 6.085 3.295 ;
      RECT 7.725 3.005 8.015 3.295 ;
      RECT 9.655 3.005 9.945 3.295 ;
      RECT 11.585 3.005 11.875 3.295 ;
      RECT 13.515 3.005 13.805 3.295 ;
      RECT 15.445 3.005 15.735 3.295 ;
      RECT 2.000 3.295 2.160 6.350 ;
      RECT 3.930 3.295 4.090 6.350 ;
      RECT 5.860 3.295 6.020 6.350 ;
      RECT 7.790 3.295 7.950 6.350 ;
      RECT 9.720 3.295 9.880 6.350 ;
      RECT 11.650 3.295 11.810 6.350 ;
      RECT 13.580 3.295 13.740 6.350 ;
      RECT 15.510 3.295 15.670 6.350 ;
      RECT 3.315 3.605 3.605 3.895 ;
      RECT 16.825 3.605 17.115 3.895 ;
      RECT 3.380 3.895 3.540 6.350 ;
      RECT 16.890 3.895 17.050 6.350 ;
      RECT 0.070 4.350 0.230 6.550 ;
      RECT 1.450 4.350 1.610 6.550 ;
      RECT 17.440 4.350 17.600 6.550 ;
      RECT 18.820 4.350 18.980 6.550 ;
      RECT -1.530 6.550 1.610 6.810 ;
      RECT 2.640 6.550 2.900 6.810 ;
      RECT 4.570 6.550 4.830 6.810 ;
      RECT 6.500 6.550 6.760 6.810 ;
      RECT 8.430 6.550 8.690 6.810 ;
      RECT 10.360 6.550 10.620 6.810 ;
      RECT 12.290 6.550 12.550 6.810 ;
      RECT 14.220 6.550 14.480 6.810 ;
      RECT 16.150 6.550 16.410 6.810 ;
      RECT 17.440 6.550 24.180 6.810 ;
      RECT -1.530 6.810 -1.230 15.450 ;
      RECT 2.690 6.810 2.850 7.105 ;
      RECT 4.620 6.810 4.780 7.105 ;
      RECT 6.550 6.810 6.710 8.305 ;
      RECT 8.480 6.810 8.640 8.305 ;
      RECT 10.410 6.810 10.570 8.305 ;
      RECT 12.340 6.810 12.500 8.305 ;
      RECT 14.270 6.810 14.430 7.105 ;
      RECT 16.200 6.810 16.360 7.105 ;
      RECT 23.880 6.810 24.180 15.450 ;
      RECT 2.625 7.105 2.915 7.395 ;
      RECT 4.555 7.105 4.845 7.395 ;
      RECT 14.205 7.105 14.495 7.395 ;
      RECT 16.135 7.105 16.425 7.395 ;
      RECT 6.485 8.305 6.775 8.595 ;
      RECT 8.415 8.305 8.705 8.595 ;
      RECT 10.345 8.305 10.635 8.595 ;
      RECT 12.275 8.305 12.565 8.595 ;
      RECT 9.105 8.905 9.395 9.195 ;
      RECT 11.035 8.905 11.325 9.195 ;
      RECT 9.170 9.195 9.330 15.250 ;
      RECT 11.100 9.195 11.260 15.250 ;
      RECT 7.175 10.105 7.465 10.395 ;
      RECT 12.965 10.105 13.255 10.395 ;
      RECT 7.240 10.395 7.400 15.250 ;
      RECT 13.030 10.395 13.190 15.250 ;
      RECT 5.245 11.305 5.535 11.595 ;
      RECT 14.895 11.305 15.185 11.595 ;
      RECT 5.310 11.595 5.470 15.250 ;
      RECT 14.960 11.595 15.120 15.250 ;
      RECT 1.935 11.905 2.225 12.195 ;
      RECT 3.865 11.905 4.155 12.195 ;
      RECT 5.795 11.905 6.085 12.195 ;
      RECT 7.725 11.905 8.015 12.195 ;
      RECT 9.655 11.905 9.945 12.195 ;
      RECT 11.585 11.905 11.875 12.195 ;
      RECT 13.515 11.905 13.805 12.195 ;
      RECT 15.445 11.905 15.735 12.195 ;
      RECT 2.000 12.195 2.160 15.250 ;
      RECT 3.930 12.195 4.090 15.250 ;
      RECT 5.860 12.195 6.020 15.250 ;
      RECT 7.790 12.195 7.950 15.250 ;
      RECT 9.720 12.195 9.880 15.250 ;
      RECT 11.650 12.195 11.810 15.250 ;
      RECT 13.580 12.195 13.740 15.250 ;
      RECT 15.510 12.195 15.670 15.250 ;
      RECT 3.315 12.505 3.605 12.795 ;
      RECT 16.825 12.505 17.115 12.795 ;
      RECT 3.380 12.795 3.540 15.250 ;
      RECT 16.890 12.795 17.050 15.250 ;
      RECT 0.070 13.250 0.230 15.450 ;
      RECT 1.450 13.250 1.610 15.450 ;
      RECT 17.440 13.250 17.600 15.450 ;
      RECT 18.820 13.250 18.980 15.450 ;
      RECT -1.530 15.450 1.610 15.710 ;
      RECT 2.640 15.450 2.900 15.710 ;
      RECT 4.570 15.450 4.830 15.710 ;
      RECT 6.500 15.450 6.760 15.710 ;
      RECT 8.430 15.450 8.690 15.710 ;
      RECT 10.360 15.450 10.620 15.710 ;
      RECT 12.290 15.450 12.550 15.710 ;
      RECT 14.220 15.450 14.480 15.710 ;
      RECT 16.150 15.450 16.410 15.710 ;
      RECT 17.440 15.450 24.180 15.710 ;
      RECT -1.530 15.710 -1.230 18.430 ;
      RECT 2.690 15.710 2.850 16.005 ;
      RECT 4.620 15.710 4.780 17.205 ;
      RECT 6.550 15.710 6.710 17.205 ;
      RECT 8.480 15.710 8.640 16.005 ;
      RECT 10.410 15.710 10.570 16.005 ;
      RECT 12.340 15.710 12.500 17.205 ;
      RECT 14.270 15.710 14.430 17.205 ;
      RECT 16.200 15.710 16.360 16.005 ;
      RECT 23.880 15.710 24.180 18.430 ;
      RECT 2.625 16.005 2.915 16.295 ;
      RECT 8.415 16.005 8.705 16.295 ;
      RECT 10.345 16.005 10.635 16.295 ;
      RECT 16.135 16.005 16.425 16.295 ;
      RECT 4.555 17.205 4.845 17.495 ;
      RECT 6.485 17.205 6.775 17.495 ;
      RECT 12.275 17.205 12.565 17.495 ;
      RECT 14.205 17.205 14.495 17.495 ;
      RECT -1.530 18.430 24.180 18.730 ;
    LAYER Metal2 ;
      RECT 22.450 -1.280 22.850 -0.880 ;
      RECT 9.100 0.000 22.200 0.300 ;
      RECT 7.170 1.200 21.000 1.500 ;
      RECT 5.240 2.400 21.600 2.700 ;
      RECT 1.930 3.000 22.800 3.300 ;
      RECT 3.310 3.600 20.400 3.900 ;
      RECT 2.620 7.100 20.400 7.400 ;
      RECT 6.480 8.300 21.000 8.600 ;
      RECT 9.100 8.900 20.400 9.200 ;
      RECT 7.170 10.100 22.200 10.400 ;
      RECT 5.240 11.300 21.000 11.600 ;
      RECT 1.930 11.900 22.800 12.200 ;
      RECT 3.310 12.500 21.600 12.800 ;
      RECT 2.620 16.000 20.400 16.300 ;
      RECT 4.550 17.200 21.000 17.500 ;
    LAYER Metal3 ;
      RECT 22.500 -1.230 22.800 17.200 ;
      RECT 21.900 0.000 22.200 17.200 ;
      RECT 20.700 1.200 21.000 17.200 ;
      RECT 21.300 2.400 21.600 17.200 ;
      RECT 20.100 3.600 20.400 17.200 ;
  END
END cmp_mirror

END LIBRARY
