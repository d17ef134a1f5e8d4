# written by dibso build from cmp_mirror.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO cmp_mirror
  CLASS BLOCK ;
  ORIGIN 1.650 1.420 ;
  FOREIGN cmp_mirror ;
  SIZE 34.190 BY 15.030 ;
  SYMMETRY X Y ;
  PIN DN1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.890 11.960 29.210 12.420 ;
    END
  END DN1
  PIN DN2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 29.350 11.960 29.670 12.420 ;
    END
  END DN2
  PIN OP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 29.810 11.960 30.130 12.420 ;
    END
  END OP
  PIN ON
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 30.270 11.960 30.590 12.420 ;
    END
  END ON
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 30.730 11.960 31.050 12.420 ;
    END
  END VDD
  OBS
    LAYER li1 ;
      RECT -1.430 -1.200 32.320 -0.870 ;
      RECT -1.430 -0.870 -1.100 4.670 ;
      RECT 31.990 -0.870 32.320 4.670 ;
      RECT 13.700 0.075 13.870 4.475 ;
      RECT 16.540 0.075 16.710 4.475 ;
      RECT 10.860 0.535 11.030 4.475 ;
      RECT 19.380 0.535 19.550 4.475 ;
      RECT 8.020 0.995 8.190 4.475 ;
      RECT 22.220 0.995 22.390 4.475 ;
      RECT 5.180 1.455 5.350 4.475 ;
      RECT 25.060 1.455 25.230 4.475 ;
      RECT 2.900 1.915 3.070 4.475 ;
      RECT 5.740 1.915 5.910 4.475 ;
      RECT 8.580 1.915 8.750 4.475 ;
      RECT 11.420 1.915 11.590 4.475 ;
      RECT 14.260 1.915 14.430 4.475 ;
      RECT 17.100 1.915 17.270 4.475 ;
      RECT 19.940 1.915 20.110 4.475 ;
      RECT 22.780 1.915 22.950 4.475 ;
      RECT 0.060 2.445 0.230 4.670 ;
      RECT 2.340 2.445 2.510 4.670 ;
      RECT 25.620 2.445 25.790 4.670 ;
      RECT 27.900 2.445 28.070 4.670 ;
      RECT -1.430 4.670 2.510 5.000 ;
      RECT 4.040 4.670 4.210 5.445 ;
      RECT 6.880 4.670 7.050 5.445 ;
      RECT 9.720 4.670 9.890 5.905 ;
      RECT 12.560 4.670 12.730 5.905 ;
      RECT 15.400 4.670 15.570 5.905 ;
      RECT 18.240 4.670 18.410 5.905 ;
      RECT 21.080 4.670 21.250 5.445 ;
      RECT 23.920 4.670 24.090 5.445 ;
      RECT 25.620 4.670 32.320 5.000 ;
      RECT -1.430 5.000 -1.100 10.880 ;
      RECT 31.990 5.000 32.320 10.880 ;
      RECT 13.700 6.285 13.870 10.685 ;
      RECT 16.540 6.285 16.710 10.685 ;
      RECT 10.860 6.745 11.030 10.685 ;
      RECT 19.380 6.745 19.550 10.685 ;
      RECT 8.020 7.205 8.190 10.685 ;
      RECT 22.220 7.205 22.390 10.685 ;
      RECT 5.180 7.665 5.350 10.685 ;
      RECT 25.060 7.665 25.230 10.685 ;
      RECT 2.900 8.125 3.070 10.685 ;
      RECT 5.740 8.125 5.910 10.685 ;
      RECT 8.580 8.125 8.750 10.685 ;
      RECT 11.420 8.125 11.590 10.685 ;
      RECT 14.260 8.125 14.430 10.685 ;
      RECT 17.100 8.125 17.270 10.685 ;
      RECT 19.940 8.125 20.110 10.685 ;
      RECT 22.780 8.125 22.950 10.685 ;
      RECT 0.060 8.655 0.230 10.880 ;
      RECT 2.340 8.655 2.510 10.880 ;
      RECT 25.620 8.655 25.790 10.880 ;
      RECT 27.900 8.655 28.070 10.880 ;
      RECT -1.430 10.880 2.510 11.210 ;
      RECT 4.040 10.880 4.210 11.655 ;
      RECT 6.880 10.880 7.050 12.115 ;
      RECT 9.720 10.880 9.890 12.115 ;
      RECT 12.560 10.880 12.730 11.655 ;
      RECT 15.400 10.880 15.570 11.655 ;
      RECT 18.240 10.880 18.410 12.115 ;
      RECT 21.080 10.880 21.250 12.115 ;
      RECT 23.920 10.880 24.090 11.655 ;
      RECT 25.620 10.880 32.320 11.210 ;
      RECT -1.430 11.210 -1.100 13.060 ;
      RECT 31.990 11.210 32.320 13.060 ;
      RECT -1.430 13.060 32.320 13.390 ;
    LAYER met1 ;
      RECT -1.430 -1.200 32.320 -0.870 ;
      RECT -1.430 -0.870 -1.100 13.060 ;
      RECT 31.990 -0.870 32.320 13.060 ;
      RECT 13.625 0.000 30.590 0.320 ;
      RECT 10.785 0.460 29.670 0.780 ;
      RECT 7.945 0.920 30.130 1.240 ;
      RECT 5.105 1.380 29.210 1.700 ;
      RECT 2.825 1.840 31.050 2.160 ;
      RECT 3.965 5.200 29.210 5.520 ;
      RECT 9.645 5.660 29.670 5.980 ;
      RECT 13.625 6.210 29.210 6.530 ;
      RECT 10.785 6.670 30.590 6.990 ;
      RECT 7.945 7.130 29.670 7.450 ;
      RECT 5.105 7.590 30.130 7.910 ;
      RECT 2.825 8.050 31.050 8.370 ;
      RECT 3.965 11.410 29.210 11.730 ;
      RECT 6.805 11.870 29.670 12.190 ;
      RECT -1.430 13.060 32.320 13.390 ;
    LAYER met2 ;
      RECT 30.730 -1.195 31.050 11.960 ;
      RECT 30.270 0.000 30.590 11.960 ;
      RECT 29.350 0.460 29.670 11.960 ;
      RECT 29.810 0.920 30.130 11.960 ;
      RECT 28.890 1.380 29.210 11.960 ;
  END
END cmp_mirror

END LIBRARY
