# written by dibso build from cmp_pair_n.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO cmp_pair_n
  CLASS BLOCK ;
  ORIGIN 1.595 1.365 ;
  FOREIGN cmp_pair_n ;
  SIZE 23.640 BY 21.820 ;
  SYMMETRY X Y ;
  PIN INP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 17.530 18.860 17.850 19.320 ;
    END
  END INP
  PIN INN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 17.990 18.860 18.310 19.320 ;
    END
  END INN
  PIN DN1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 18.450 18.860 18.770 19.320 ;
    END
  END DN1
  PIN DN2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 18.910 18.860 19.230 19.320 ;
    END
  END DN2
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 19.370 18.860 19.690 19.320 ;
    END
  END VBN
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 19.830 18.860 20.150 19.320 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT -1.430 -1.200 21.880 -0.870 ;
      RECT -1.430 -0.870 -1.100 3.290 ;
      RECT 21.550 -0.870 21.880 3.290 ;
      RECT 5.180 0.075 5.350 3.095 ;
      RECT 8.020 0.075 8.190 3.095 ;
      RECT 2.900 0.535 3.070 3.095 ;
      RECT 5.740 0.535 5.910 3.095 ;
      RECT 0.060 1.065 0.230 3.290 ;
      RECT 2.340 1.065 2.510 3.290 ;
      RECT 8.580 1.065 8.750 3.290 ;
      RECT 10.860 1.065 11.030 3.290 ;
      RECT -1.430 3.290 2.510 3.620 ;
      RECT 4.040 3.290 4.210 4.065 ;
      RECT 6.880 3.290 7.050 4.065 ;
      RECT 8.580 3.290 21.880 3.620 ;
      RECT -1.430 3.620 -1.100 7.660 ;
      RECT 21.550 3.620 21.880 7.660 ;
      RECT 5.180 4.445 5.350 7.465 ;
      RECT 8.020 4.445 8.190 7.465 ;
      RECT 2.900 4.905 3.070 7.465 ;
      RECT 5.740 4.905 5.910 7.465 ;
      RECT 0.060 5.435 0.230 7.660 ;
      RECT 2.340 5.435 2.510 7.660 ;
      RECT 8.580 5.435 8.750 7.660 ;
      RECT 10.860 5.435 11.030 7.660 ;
      RECT -1.430 7.660 2.510 7.990 ;
      RECT 4.040 7.660 4.210 8.435 ;
      RECT 6.880 7.660 7.050 8.435 ;
      RECT 8.580 7.660 21.880 7.990 ;
      RECT -1.430 7.990 -1.100 12.490 ;
      RECT 21.550 7.990 21.880 12.490 ;
      RECT 8.020 8.815 8.190 12.295 ;
      RECT 10.860 8.815 11.030 12.295 ;
      RECT 5.180 9.275 5.350 12.295 ;
      RECT 13.700 9.275 13.870 12.295 ;
      RECT 2.900 9.735 3.070 12.295 ;
      RECT 5.740 9.735 5.910 12.295 ;
      RECT 8.580 9.735 8.750 12.295 ;
      RECT 11.420 9.735 11.590 12.295 ;
      RECT 0.060 10.265 0.230 12.490 ;
      RECT 2.340 10.265 2.510 12.490 ;
      RECT 14.260 10.265 14.430 12.490 ;
      RECT 16.540 10.265 16.710 12.490 ;
      RECT -1.430 12.490 2.510 12.820 ;
      RECT 4.040 12.490 4.210 13.265 ;
      RECT 6.880 12.490 7.050 13.725 ;
      RECT 9.720 12.490 9.890 13.725 ;
      RECT 12.560 12.490 12.730 13.265 ;
      RECT 14.260 12.490 21.880 12.820 ;
      RECT -1.430 12.820 -1.100 17.780 ;
      RECT 21.550 12.820 21.880 17.780 ;
      RECT 8.020 14.105 8.190 17.585 ;
      RECT 10.860 14.105 11.030 17.585 ;
      RECT 5.180 14.565 5.350 17.585 ;
      RECT 13.700 14.565 13.870 17.585 ;
      RECT 2.900 15.025 3.070 17.585 ;
      RECT 5.740 15.025 5.910 17.585 ;
      RECT 8.580 15.025 8.750 17.585 ;
      RECT 11.420 15.025 11.590 17.585 ;
      RECT 0.060 15.555 0.230 17.780 ;
      RECT 2.340 15.555 2.510 17.780 ;
      RECT 14.260 15.555 14.430 17.780 ;
      RECT 16.540 15.555 16.710 17.780 ;
      RECT -1.430 17.780 2.510 18.110 ;
      RECT 4.040 17.780 4.210 18.555 ;
      RECT 6.880 17.780 7.050 19.015 ;
      RECT 9.720 17.780 9.890 19.015 ;
      RECT 12.560 17.780 12.730 18.555 ;
      RECT 14.260 17.780 21.880 18.110 ;
      RECT -1.430 18.110 -1.100 19.960 ;
      RECT 21.550 18.110 21.880 19.960 ;
      RECT -1.430 19.960 21.880 20.290 ;
    LAYER met1 ;
      RECT -1.430 -1.200 21.880 -0.870 ;
      RECT -1.430 -0.870 -1.100 19.960 ;
      RECT 21.550 -0.870 21.880 19.960 ;
      RECT 5.105 0.000 20.610 0.320 ;
      RECT 2.825 0.460 20.150 0.780 ;
      RECT 3.965 3.820 19.690 4.140 ;
      RECT 5.105 4.370 20.610 4.690 ;
      RECT 2.825 4.830 20.150 5.150 ;
      RECT 3.965 8.190 19.690 8.510 ;
      RECT 7.945 8.740 19.230 9.060 ;
      RECT 5.105 9.200 18.770 9.520 ;
      RECT 2.825 9.660 20.610 9.980 ;
      RECT 3.965 13.020 17.850 13.340 ;
      RECT 6.805 13.480 18.310 13.800 ;
      RECT 7.945 14.030 18.770 14.350 ;
      RECT 5.105 14.490 19.230 14.810 ;
      RECT 2.825 14.950 20.610 15.270 ;
      RECT 3.965 18.310 18.310 18.630 ;
      RECT 6.805 18.770 17.850 19.090 ;
      RECT -1.430 19.960 21.880 20.290 ;
    LAYER met2 ;
      RECT 19.830 -1.195 20.150 18.860 ;
      RECT 20.290 0.000 20.610 19.320 ;
      RECT 19.370 3.820 19.690 18.860 ;
      RECT 18.910 8.740 19.230 18.860 ;
      RECT 18.450 9.200 18.770 18.860 ;
      RECT 17.530 13.020 17.850 18.860 ;
      RECT 17.990 13.480 18.310 18.860 ;
  END
END cmp_pair_n

END LIBRARY
