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
  SIZE 34.190 BY 17.790 ;
  SYMMETRY X Y ;
  PIN DN1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.890 14.720 29.210 15.180 ;
    END
  END DN1
  PIN DN2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 29.350 14.720 29.670 15.180 ;
    END
  END DN2
  PIN OP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 29.810 14.720 30.130 15.180 ;
    END
  END OP
  PIN ON
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 30.270 14.720 30.590 15.180 ;
    END
  END ON
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 30.730 14.720 31.050 15.180 ;
    END
  END VDD
  OBS
    LAYER li1 ;
      RECT -1.430 -1.200 32.320 -0.870 ;
      RECT -1.430 -0.870 -1.100 5.590 ;
      RECT 31.990 -0.870 32.320 5.590 ;
      RECT 13.700 0.075 13.870 5.395 ;
      RECT 16.540 0.075 16.710 5.395 ;
      RECT 10.860 0.995 11.030 5.395 ;
      RECT 19.380 0.995 19.550 5.395 ;
      RECT 8.020 1.915 8.190 5.395 ;
      RECT 22.220 1.915 22.390 5.395 ;
      RECT 2.900 2.375 3.070 5.395 ;
      RECT 5.740 2.375 5.910 5.395 ;
      RECT 8.580 2.375 8.750 5.395 ;
      RECT 11.420 2.375 11.590 5.395 ;
      RECT 14.260 2.375 14.430 5.395 ;
      RECT 17.100 2.375 17.270 5.395 ;
      RECT 19.940 2.375 20.110 5.395 ;
      RECT 22.780 2.375 22.950 5.395 ;
      RECT 5.180 2.835 5.350 5.395 ;
      RECT 25.060 2.835 25.230 5.395 ;
      RECT 0.060 3.365 0.230 5.590 ;
      RECT 2.340 3.365 2.510 5.590 ;
      RECT 25.620 3.365 25.790 5.590 ;
      RECT 27.900 3.365 28.070 5.590 ;
      RECT -1.430 5.590 2.510 5.920 ;
      RECT 4.040 5.590 4.210 6.365 ;
      RECT 6.880 5.590 7.050 6.365 ;
      RECT 9.720 5.590 9.890 7.285 ;
      RECT 12.560 5.590 12.730 7.285 ;
      RECT 15.400 5.590 15.570 7.285 ;
      RECT 18.240 5.590 18.410 7.285 ;
      RECT 21.080 5.590 21.250 6.365 ;
      RECT 23.920 5.590 24.090 6.365 ;
      RECT 25.620 5.590 32.320 5.920 ;
      RECT -1.430 5.920 -1.100 13.180 ;
      RECT 31.990 5.920 32.320 13.180 ;
      RECT 13.700 7.665 13.870 12.985 ;
      RECT 16.540 7.665 16.710 12.985 ;
      RECT 10.860 8.585 11.030 12.985 ;
      RECT 19.380 8.585 19.550 12.985 ;
      RECT 8.020 9.505 8.190 12.985 ;
      RECT 22.220 9.505 22.390 12.985 ;
      RECT 2.900 9.965 3.070 12.985 ;
      RECT 5.740 9.965 5.910 12.985 ;
      RECT 8.580 9.965 8.750 12.985 ;
      RECT 11.420 9.965 11.590 12.985 ;
      RECT 14.260 9.965 14.430 12.985 ;
      RECT 17.100 9.965 17.270 12.985 ;
      RECT 19.940 9.965 20.110 12.985 ;
      RECT 22.780 9.965 22.950 12.985 ;
      RECT 5.180 10.425 5.350 12.985 ;
      RECT 25.060 10.425 25.230 12.985 ;
      RECT 0.060 10.955 0.230 13.180 ;
      RECT 2.340 10.955 2.510 13.180 ;
      RECT 25.620 10.955 25.790 13.180 ;
      RECT 27.900 10.955 28.070 13.180 ;
      RECT -1.430 13.180 2.510 13.510 ;
      RECT 4.040 13.180 4.210 13.955 ;
      RECT 6.880 13.180 7.050 14.875 ;
      RECT 9.720 13.180 9.890 14.875 ;
      RECT 12.560 13.180 12.730 13.955 ;
      RECT 15.400 13.180 15.570 13.955 ;
      RECT 18.240 13.180 18.410 14.875 ;
      RECT 21.080 13.180 21.250 14.875 ;
      RECT 23.920 13.180 24.090 13.955 ;
      RECT 25.620 13.180 32.320 13.510 ;
      RECT -1.430 13.510 -1.100 15.820 ;
      RECT 31.990 13.510 32.320 15.820 ;
      RECT -1.430 15.820 32.320 16.150 ;
    LAYER met1 ;
      RECT -1.430 -1.200 32.320 -0.870 ;
      RECT -1.430 -0.870 -1.100 15.820 ;
      RECT 31.990 -0.870 32.320 15.820 ;
      RECT 13.625 0.000 30.590 0.320 ;
      RECT 10.785 0.920 29.670 1.240 ;
      RECT 7.945 1.840 30.130 2.160 ;
      RECT 2.825 2.300 31.050 2.620 ;
      RECT 5.105 2.760 29.210 3.080 ;
      RECT 3.965 6.120 29.210 6.440 ;
      RECT 9.645 7.040 29.670 7.360 ;
      RECT 13.625 7.590 29.210 7.910 ;
      RECT 10.785 8.510 30.590 8.830 ;
      RECT 7.945 9.430 29.670 9.750 ;
      RECT 2.825 9.890 31.050 10.210 ;
      RECT 5.105 10.350 30.130 10.670 ;
      RECT 3.965 13.710 29.210 14.030 ;
      RECT 6.805 14.630 29.670 14.950 ;
      RECT -1.430 15.820 32.320 16.150 ;
    LAYER met2 ;
      RECT 30.730 -1.195 31.050 14.720 ;
      RECT 30.270 0.000 30.590 14.720 ;
      RECT 29.350 0.920 29.670 14.720 ;
      RECT 29.810 1.840 30.130 14.720 ;
      RECT 28.890 2.760 29.210 14.720 ;
  END
END cmp_mirror

END LIBRARY
