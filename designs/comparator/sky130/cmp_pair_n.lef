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
  SIZE 23.640 BY 24.580 ;
  SYMMETRY X Y ;
  PIN INP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 17.530 21.620 17.850 22.080 ;
    END
  END INP
  PIN INN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 17.990 21.620 18.310 22.080 ;
    END
  END INN
  PIN DN1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 18.450 21.620 18.770 22.080 ;
    END
  END DN1
  PIN DN2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 18.910 21.620 19.230 22.080 ;
    END
  END DN2
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 19.370 21.620 19.690 22.080 ;
    END
  END VBN
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 19.830 21.620 20.150 22.080 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT -1.430 -1.200 21.880 -0.870 ;
      RECT -1.430 -0.870 -1.100 3.290 ;
      RECT 21.550 -0.870 21.880 3.290 ;
      RECT 2.900 0.075 3.070 3.095 ;
      RECT 5.740 0.075 5.910 3.095 ;
      RECT 5.180 0.535 5.350 3.095 ;
      RECT 8.020 0.535 8.190 3.095 ;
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
      RECT 2.900 4.445 3.070 7.465 ;
      RECT 5.740 4.445 5.910 7.465 ;
      RECT 5.180 4.905 5.350 7.465 ;
      RECT 8.020 4.905 8.190 7.465 ;
      RECT 0.060 5.435 0.230 7.660 ;
      RECT 2.340 5.435 2.510 7.660 ;
      RECT 8.580 5.435 8.750 7.660 ;
      RECT 10.860 5.435 11.030 7.660 ;
      RECT -1.430 7.660 2.510 7.990 ;
      RECT 4.040 7.660 4.210 8.435 ;
      RECT 6.880 7.660 7.050 8.435 ;
      RECT 8.580 7.660 21.880 7.990 ;
      RECT -1.430 7.990 -1.100 13.410 ;
      RECT 21.550 7.990 21.880 13.410 ;
      RECT 8.020 8.815 8.190 13.215 ;
      RECT 10.860 8.815 11.030 13.215 ;
      RECT 5.180 9.735 5.350 13.215 ;
      RECT 13.700 9.735 13.870 13.215 ;
      RECT 2.900 10.655 3.070 13.215 ;
      RECT 5.740 10.655 5.910 13.215 ;
      RECT 8.580 10.655 8.750 13.215 ;
      RECT 11.420 10.655 11.590 13.215 ;
      RECT 0.060 11.185 0.230 13.410 ;
      RECT 2.340 11.185 2.510 13.410 ;
      RECT 14.260 11.185 14.430 13.410 ;
      RECT 16.540 11.185 16.710 13.410 ;
      RECT -1.430 13.410 2.510 13.740 ;
      RECT 4.040 13.410 4.210 14.185 ;
      RECT 6.880 13.410 7.050 15.105 ;
      RECT 9.720 13.410 9.890 15.105 ;
      RECT 12.560 13.410 12.730 14.185 ;
      RECT 14.260 13.410 21.880 13.740 ;
      RECT -1.430 13.740 -1.100 20.080 ;
      RECT 21.550 13.740 21.880 20.080 ;
      RECT 8.020 15.485 8.190 19.885 ;
      RECT 10.860 15.485 11.030 19.885 ;
      RECT 5.180 16.405 5.350 19.885 ;
      RECT 13.700 16.405 13.870 19.885 ;
      RECT 2.900 17.325 3.070 19.885 ;
      RECT 5.740 17.325 5.910 19.885 ;
      RECT 8.580 17.325 8.750 19.885 ;
      RECT 11.420 17.325 11.590 19.885 ;
      RECT 0.060 17.855 0.230 20.080 ;
      RECT 2.340 17.855 2.510 20.080 ;
      RECT 14.260 17.855 14.430 20.080 ;
      RECT 16.540 17.855 16.710 20.080 ;
      RECT -1.430 20.080 2.510 20.410 ;
      RECT 4.040 20.080 4.210 20.855 ;
      RECT 6.880 20.080 7.050 21.775 ;
      RECT 9.720 20.080 9.890 21.775 ;
      RECT 12.560 20.080 12.730 20.855 ;
      RECT 14.260 20.080 21.880 20.410 ;
      RECT -1.430 20.410 -1.100 22.720 ;
      RECT 21.550 20.410 21.880 22.720 ;
      RECT -1.430 22.720 21.880 23.050 ;
    LAYER met1 ;
      RECT -1.430 -1.200 21.880 -0.870 ;
      RECT -1.430 -0.870 -1.100 22.720 ;
      RECT 21.550 -0.870 21.880 22.720 ;
      RECT 2.825 0.000 20.150 0.320 ;
      RECT 5.105 0.460 20.610 0.780 ;
      RECT 3.965 3.820 19.690 4.140 ;
      RECT 2.825 4.370 20.150 4.690 ;
      RECT 5.105 4.830 20.610 5.150 ;
      RECT 3.965 8.190 19.690 8.510 ;
      RECT 7.945 8.740 19.230 9.060 ;
      RECT 5.105 9.660 18.770 9.980 ;
      RECT 2.825 10.580 20.610 10.900 ;
      RECT 3.965 13.940 17.850 14.260 ;
      RECT 6.805 14.860 18.310 15.180 ;
      RECT 7.945 15.410 18.770 15.730 ;
      RECT 5.105 16.330 19.230 16.650 ;
      RECT 2.825 17.250 20.610 17.570 ;
      RECT 3.965 20.610 18.310 20.930 ;
      RECT 6.805 21.530 17.850 21.850 ;
      RECT -1.430 22.720 21.880 23.050 ;
    LAYER met2 ;
      RECT 19.830 -1.195 20.150 21.620 ;
      RECT 20.290 0.460 20.610 22.080 ;
      RECT 19.370 3.820 19.690 21.620 ;
      RECT 18.910 8.740 19.230 21.620 ;
      RECT 18.450 9.660 18.770 21.620 ;
      RECT 17.530 13.940 17.850 21.620 ;
      RECT 17.990 14.860 18.310 21.620 ;
  END
END cmp_pair_n

END LIBRARY
