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
  SIZE 26.650 BY 34.820 ;
  SYMMETRY X Y ;
  PIN INP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 18.380 31.800 18.680 32.400 ;
    END
  END INP
  PIN INN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 18.980 31.800 19.280 32.400 ;
    END
  END INN
  PIN DN1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 19.580 31.800 19.880 32.400 ;
    END
  END DN1
  PIN DN2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 20.180 31.800 20.480 32.400 ;
    END
  END DN2
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 20.780 31.800 21.080 32.400 ;
    END
  END VBN
  PIN VCN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 21.380 31.800 21.680 32.400 ;
    END
  END VCN
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 21.980 31.800 22.280 32.400 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -1.530 -1.230 24.860 -0.930 ;
      RECT -1.530 -0.930 -1.230 4.150 ;
      RECT 24.560 -0.930 24.860 4.150 ;
      RECT 8.245 0.005 8.535 0.295 ;
      RECT 11.175 0.005 11.465 0.295 ;
      RECT 8.310 0.295 8.470 3.950 ;
      RECT 11.240 0.295 11.400 3.950 ;
      RECT 2.935 0.605 3.225 0.895 ;
      RECT 11.725 0.605 12.015 0.895 ;
      RECT 3.000 0.895 3.160 3.950 ;
      RECT 11.790 0.895 11.950 3.950 ;
      RECT 5.315 1.205 5.605 1.495 ;
      RECT 5.865 1.205 6.155 1.495 ;
      RECT 8.795 1.205 9.085 1.495 ;
      RECT 14.105 1.205 14.395 1.495 ;
      RECT 5.380 1.495 5.540 3.950 ;
      RECT 5.930 1.495 6.090 3.950 ;
      RECT 8.860 1.495 9.020 3.950 ;
      RECT 14.170 1.495 14.330 3.950 ;
      RECT 0.070 1.950 0.230 4.150 ;
      RECT 2.450 1.950 2.610 4.150 ;
      RECT 14.720 1.950 14.880 4.150 ;
      RECT 17.100 1.950 17.260 4.150 ;
      RECT -1.530 4.150 2.610 4.410 ;
      RECT 4.140 4.150 4.400 4.410 ;
      RECT 7.070 4.150 7.330 4.410 ;
      RECT 10.000 4.150 10.260 4.410 ;
      RECT 12.930 4.150 13.190 4.410 ;
      RECT 14.720 4.150 24.860 4.410 ;
      RECT -1.530 4.410 -1.230 10.650 ;
      RECT 4.190 4.410 4.350 4.705 ;
      RECT 7.120 4.410 7.280 5.905 ;
      RECT 10.050 4.410 10.210 5.905 ;
      RECT 12.980 4.410 13.140 4.705 ;
      RECT 24.560 4.410 24.860 10.650 ;
      RECT 4.125 4.705 4.415 4.995 ;
      RECT 12.915 4.705 13.205 4.995 ;
      RECT 7.055 5.905 7.345 6.195 ;
      RECT 9.985 5.905 10.275 6.195 ;
      RECT 5.315 6.505 5.605 6.795 ;
      RECT 14.105 6.505 14.395 6.795 ;
      RECT 5.380 6.795 5.540 10.450 ;
      RECT 14.170 6.795 14.330 10.450 ;
      RECT 5.865 7.105 6.155 7.395 ;
      RECT 8.795 7.105 9.085 7.395 ;
      RECT 5.930 7.395 6.090 10.450 ;
      RECT 8.860 7.395 9.020 10.450 ;
      RECT 2.935 7.705 3.225 7.995 ;
      RECT 8.245 7.705 8.535 7.995 ;
      RECT 11.175 7.705 11.465 7.995 ;
      RECT 11.725 7.705 12.015 7.995 ;
      RECT 3.000 7.995 3.160 10.450 ;
      RECT 8.310 7.995 8.470 10.450 ;
      RECT 11.240 7.995 11.400 10.450 ;
      RECT 11.790 7.995 11.950 10.450 ;
      RECT 0.070 8.450 0.230 10.650 ;
      RECT 2.450 8.450 2.610 10.650 ;
      RECT 14.720 8.450 14.880 10.650 ;
      RECT 17.100 8.450 17.260 10.650 ;
      RECT -1.530 10.650 2.610 10.910 ;
      RECT 4.140 10.650 4.400 10.910 ;
      RECT 7.070 10.650 7.330 10.910 ;
      RECT 10.000 10.650 10.260 10.910 ;
      RECT 12.930 10.650 13.190 10.910 ;
      RECT 14.720 10.650 24.860 10.910 ;
      RECT -1.530 10.910 -1.230 20.350 ;
      RECT 4.190 10.910 4.350 11.205 ;
      RECT 7.120 10.910 7.280 12.405 ;
      RECT 10.050 10.910 10.210 12.405 ;
      RECT 12.980 10.910 13.140 11.205 ;
      RECT 24.560 10.910 24.860 20.350 ;
      RECT 4.125 11.205 4.415 11.495 ;
      RECT 12.915 11.205 13.205 11.495 ;
      RECT 7.055 12.405 7.345 12.695 ;
      RECT 9.985 12.405 10.275 12.695 ;
      RECT 5.245 13.005 5.535 13.295 ;
      RECT 7.175 13.005 7.465 13.295 ;
      RECT 5.310 13.295 5.470 20.150 ;
      RECT 7.240 13.295 7.400 20.150 ;
      RECT 3.315 14.205 3.605 14.495 ;
      RECT 9.105 14.205 9.395 14.495 ;
      RECT 3.380 14.495 3.540 20.150 ;
      RECT 9.170 14.495 9.330 20.150 ;
      RECT 1.935 15.405 2.225 15.695 ;
      RECT 3.865 15.405 4.155 15.695 ;
      RECT 5.795 15.405 6.085 15.695 ;
      RECT 7.725 15.405 8.015 15.695 ;
      RECT 2.000 15.695 2.160 20.150 ;
      RECT 3.930 15.695 4.090 20.150 ;
      RECT 5.860 15.695 6.020 20.150 ;
      RECT 7.790 15.695 7.950 20.150 ;
      RECT 0.070 16.150 0.230 20.350 ;
      RECT 1.450 16.150 1.610 20.350 ;
      RECT 9.720 16.150 9.880 20.350 ;
      RECT 11.100 16.150 11.260 20.350 ;
      RECT -1.530 20.350 1.610 20.610 ;
      RECT 2.640 20.350 2.900 20.610 ;
      RECT 4.570 20.350 4.830 20.610 ;
      RECT 6.500 20.350 6.760 20.610 ;
      RECT 8.430 20.350 8.690 20.610 ;
      RECT 9.720 20.350 24.860 20.610 ;
      RECT -1.530 20.610 -1.230 30.050 ;
      RECT 2.690 20.610 2.850 20.905 ;
      RECT 4.620 20.610 4.780 22.105 ;
      RECT 6.550 20.610 6.710 22.105 ;
      RECT 8.480 20.610 8.640 20.905 ;
      RECT 24.560 20.610 24.860 30.050 ;
      RECT 2.625 20.905 2.915 21.195 ;
      RECT 8.415 20.905 8.705 21.195 ;
      RECT 4.555 22.105 4.845 22.395 ;
      RECT 6.485 22.105 6.775 22.395 ;
      RECT 5.245 22.705 5.535 22.995 ;
      RECT 7.175 22.705 7.465 22.995 ;
      RECT 5.310 22.995 5.470 29.850 ;
      RECT 7.240 22.995 7.400 29.850 ;
      RECT 3.315 23.905 3.605 24.195 ;
      RECT 9.105 23.905 9.395 24.195 ;
      RECT 3.380 24.195 3.540 29.850 ;
      RECT 9.170 24.195 9.330 29.850 ;
      RECT 1.935 25.105 2.225 25.395 ;
      RECT 3.865 25.105 4.155 25.395 ;
      RECT 5.795 25.105 6.085 25.395 ;
      RECT 7.725 25.105 8.015 25.395 ;
      RECT 2.000 25.395 2.160 29.850 ;
      RECT 3.930 25.395 4.090 29.850 ;
      RECT 5.860 25.395 6.020 29.850 ;
      RECT 7.790 25.395 7.950 29.850 ;
      RECT 0.070 25.850 0.230 30.050 ;
      RECT 1.450 25.850 1.610 30.050 ;
      RECT 9.720 25.850 9.880 30.050 ;
      RECT 11.100 25.850 11.260 30.050 ;
      RECT -1.530 30.050 1.610 30.310 ;
      RECT 2.640 30.050 2.900 30.310 ;
      RECT 4.570 30.050 4.830 30.310 ;
      RECT 6.500 30.050 6.760 30.310 ;
      RECT 8.430 30.050 8.690 30.310 ;
      RECT 9.720 30.050 24.860 30.310 ;
      RECT -1.530 30.310 -1.230 33.030 ;
      RECT 2.690 30.310 2.850 30.605 ;
      RECT 4.620 30.310 4.780 31.805 ;
      RECT 6.550 30.310 6.710 31.805 ;
      RECT 8.480 30.310 8.640 30.605 ;
      RECT 24.560 30.310 24.860 33.030 ;
      RECT 2.625 30.605 2.915 30.895 ;
      RECT 8.415 30.605 8.705 30.895 ;
      RECT 4.555 31.805 4.845 32.095 ;
      RECT 6.485 31.805 6.775 32.095 ;
      RECT -1.530 33.030 24.860 33.330 ;
    LAYER Metal2 ;
      RECT 21.930 -1.280 22.330 -0.880 ;
      RECT 8.240 0.000 23.480 0.300 ;
      RECT 2.930 0.600 22.280 0.900 ;
      RECT 5.310 1.200 22.880 1.500 ;
      RECT 4.120 4.700 21.080 5.000 ;
      RECT 7.050 5.900 21.680 6.200 ;
      RECT 5.310 6.500 23.480 6.800 ;
      RECT 5.860 7.100 22.280 7.400 ;
      RECT 2.930 7.700 22.880 8.000 ;
      RECT 4.120 11.200 21.680 11.500 ;
      RECT 7.050 12.400 21.080 12.700 ;
      RECT 5.240 13.000 20.480 13.300 ;
      RECT 3.310 14.200 19.880 14.500 ;
      RECT 1.930 15.400 23.480 15.700 ;
      RECT 2.620 20.900 18.680 21.200 ;
      RECT 4.550 22.100 19.280 22.400 ;
      RECT 5.240 22.700 19.880 23.000 ;
      RECT 3.310 23.900 20.480 24.200 ;
      RECT 1.930 25.100 23.480 25.400 ;
      RECT 2.620 30.600 19.280 30.900 ;
      RECT 4.550 31.800 18.680 32.100 ;
    LAYER Metal3 ;
      RECT 21.980 -1.230 22.280 31.800 ;
      RECT 23.180 0.000 23.480 32.400 ;
      RECT 22.580 1.200 22.880 32.400 ;
      RECT 20.780 4.700 21.080 31.800 ;
      RECT 21.380 5.900 21.680 31.800 ;
      RECT 20.180 13.000 20.480 31.800 ;
      RECT 19.580 14.200 19.880 31.800 ;
      RECT 18.380 20.900 18.680 31.800 ;
      RECT 18.980 22.100 19.280 31.800 ;
  END
END cmp_pair_n

END LIBRARY
