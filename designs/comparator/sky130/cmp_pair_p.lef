# written by dibso build from cmp_pair_p.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO cmp_pair_p
  CLASS BLOCK ;
  ORIGIN 1.650 1.420 ;
  FOREIGN cmp_pair_p ;
  SIZE 29.430 BY 28.730 ;
  SYMMETRY X Y ;
  PIN INP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 23.210 25.660 23.530 26.120 ;
    END
  END INP
  PIN INN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 23.670 25.660 23.990 26.120 ;
    END
  END INN
  PIN DP1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 24.130 25.660 24.450 26.120 ;
    END
  END DP1
  PIN DP2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 24.590 25.660 24.910 26.120 ;
    END
  END DP2
  PIN VBP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 25.050 25.660 25.370 26.120 ;
    END
  END VBP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 25.510 25.660 25.830 26.120 ;
    END
  END VDD
  OBS
    LAYER li1 ;
      RECT -1.430 -1.200 27.560 -0.870 ;
      RECT -1.430 -0.870 -1.100 2.690 ;
      RECT 27.230 -0.870 27.560 2.690 ;
      RECT 5.180 0.075 5.350 2.455 ;
      RECT 8.020 0.075 8.190 2.455 ;
      RECT 10.860 0.075 11.030 2.455 ;
      RECT 13.700 0.075 13.870 2.455 ;
      RECT 16.540 0.075 16.710 2.455 ;
      RECT 19.380 0.075 19.550 2.455 ;
      RECT 2.900 0.535 3.070 2.455 ;
      RECT 5.740 0.535 5.910 2.455 ;
      RECT 8.580 0.535 8.750 2.455 ;
      RECT 11.420 0.535 11.590 2.455 ;
      RECT 14.260 0.535 14.430 2.455 ;
      RECT 17.100 0.535 17.270 2.455 ;
      RECT 0.060 1.105 0.230 2.690 ;
      RECT 2.340 1.105 2.510 2.690 ;
      RECT 19.940 1.105 20.110 2.690 ;
      RECT 22.220 1.105 22.390 2.690 ;
      RECT -1.430 2.690 2.510 3.020 ;
      RECT 4.040 2.690 4.210 3.465 ;
      RECT 6.880 2.690 7.050 3.465 ;
      RECT 9.720 2.690 9.890 3.465 ;
      RECT 12.560 2.690 12.730 3.465 ;
      RECT 15.400 2.690 15.570 3.465 ;
      RECT 18.240 2.690 18.410 3.465 ;
      RECT 19.940 2.690 27.560 3.020 ;
      RECT -1.430 3.020 -1.100 6.460 ;
      RECT 27.230 3.020 27.560 6.460 ;
      RECT 5.180 3.845 5.350 6.225 ;
      RECT 8.020 3.845 8.190 6.225 ;
      RECT 10.860 3.845 11.030 6.225 ;
      RECT 13.700 3.845 13.870 6.225 ;
      RECT 16.540 3.845 16.710 6.225 ;
      RECT 19.380 3.845 19.550 6.225 ;
      RECT 2.900 4.305 3.070 6.225 ;
      RECT 5.740 4.305 5.910 6.225 ;
      RECT 8.580 4.305 8.750 6.225 ;
      RECT 11.420 4.305 11.590 6.225 ;
      RECT 14.260 4.305 14.430 6.225 ;
      RECT 17.100 4.305 17.270 6.225 ;
      RECT 0.060 4.875 0.230 6.460 ;
      RECT 2.340 4.875 2.510 6.460 ;
      RECT 19.940 4.875 20.110 6.460 ;
      RECT 22.220 4.875 22.390 6.460 ;
      RECT -1.430 6.460 2.510 6.790 ;
      RECT 4.040 6.460 4.210 7.235 ;
      RECT 6.880 6.460 7.050 7.235 ;
      RECT 9.720 6.460 9.890 7.235 ;
      RECT 12.560 6.460 12.730 7.235 ;
      RECT 15.400 6.460 15.570 7.235 ;
      RECT 18.240 6.460 18.410 7.235 ;
      RECT 19.940 6.460 27.560 6.790 ;
      RECT -1.430 6.790 -1.100 15.290 ;
      RECT 27.230 6.790 27.560 15.290 ;
      RECT 3.070 7.615 3.240 14.965 ;
      RECT 5.450 7.615 5.620 14.965 ;
      RECT 6.640 7.615 6.810 14.965 ;
      RECT 9.020 7.615 9.190 14.965 ;
      RECT 1.880 8.075 2.050 14.965 ;
      RECT 4.260 8.075 4.430 14.965 ;
      RECT 7.830 8.075 8.000 14.965 ;
      RECT 10.210 8.075 10.380 14.965 ;
      RECT 1.250 8.535 1.420 14.965 ;
      RECT 2.440 8.535 2.610 14.965 ;
      RECT 3.630 8.535 3.800 14.965 ;
      RECT 4.820 8.535 4.990 14.965 ;
      RECT 6.010 8.535 6.180 14.965 ;
      RECT 7.200 8.535 7.370 14.965 ;
      RECT 8.390 8.535 8.560 14.965 ;
      RECT 9.580 8.535 9.750 14.965 ;
      RECT 0.060 9.195 0.230 15.290 ;
      RECT 0.690 9.195 0.860 15.290 ;
      RECT 10.770 9.195 10.940 15.290 ;
      RECT 11.400 9.195 11.570 15.290 ;
      RECT -1.430 15.290 0.860 15.620 ;
      RECT 1.565 15.290 1.735 16.065 ;
      RECT 2.755 15.290 2.925 16.525 ;
      RECT 3.945 15.290 4.115 16.065 ;
      RECT 5.135 15.290 5.305 16.525 ;
      RECT 6.325 15.290 6.495 16.525 ;
      RECT 7.515 15.290 7.685 16.065 ;
      RECT 8.705 15.290 8.875 16.525 ;
      RECT 9.895 15.290 10.065 16.065 ;
      RECT 10.770 15.290 27.560 15.620 ;
      RECT -1.430 15.620 -1.100 24.580 ;
      RECT 27.230 15.620 27.560 24.580 ;
      RECT 3.070 16.905 3.240 24.255 ;
      RECT 5.450 16.905 5.620 24.255 ;
      RECT 6.640 16.905 6.810 24.255 ;
      RECT 9.020 16.905 9.190 24.255 ;
      RECT 1.880 17.365 2.050 24.255 ;
      RECT 4.260 17.365 4.430 24.255 ;
      RECT 7.830 17.365 8.000 24.255 ;
      RECT 10.210 17.365 10.380 24.255 ;
      RECT 1.250 17.825 1.420 24.255 ;
      RECT 2.440 17.825 2.610 24.255 ;
      RECT 3.630 17.825 3.800 24.255 ;
      RECT 4.820 17.825 4.990 24.255 ;
      RECT 6.010 17.825 6.180 24.255 ;
      RECT 7.200 17.825 7.370 24.255 ;
      RECT 8.390 17.825 8.560 24.255 ;
      RECT 9.580 17.825 9.750 24.255 ;
      RECT 0.060 18.485 0.230 24.580 ;
      RECT 0.690 18.485 0.860 24.580 ;
      RECT 10.770 18.485 10.940 24.580 ;
      RECT 11.400 18.485 11.570 24.580 ;
      RECT -1.430 24.580 0.860 24.910 ;
      RECT 1.565 24.580 1.735 25.355 ;
      RECT 2.755 24.580 2.925 25.815 ;
      RECT 3.945 24.580 4.115 25.355 ;
      RECT 5.135 24.580 5.305 25.815 ;
      RECT 6.325 24.580 6.495 25.815 ;
      RECT 7.515 24.580 7.685 25.355 ;
      RECT 8.705 24.580 8.875 25.815 ;
      RECT 9.895 24.580 10.065 25.355 ;
      RECT 10.770 24.580 27.560 24.910 ;
      RECT -1.430 24.910 -1.100 26.760 ;
      RECT 27.230 24.910 27.560 26.760 ;
      RECT -1.430 26.760 27.560 27.090 ;
    LAYER met1 ;
      RECT -1.430 -1.200 27.560 -0.870 ;
      RECT -1.430 -0.870 -1.100 26.760 ;
      RECT 27.230 -0.870 27.560 26.760 ;
      RECT 5.105 0.000 26.290 0.320 ;
      RECT 2.825 0.460 25.830 0.780 ;
      RECT 3.965 3.220 25.370 3.540 ;
      RECT 5.105 3.770 26.290 4.090 ;
      RECT 2.825 4.230 25.830 4.550 ;
      RECT 3.965 6.990 25.370 7.310 ;
      RECT 2.995 7.540 24.910 7.860 ;
      RECT 1.805 8.000 24.450 8.320 ;
      RECT 1.175 8.460 26.290 8.780 ;
      RECT 1.490 15.820 23.530 16.140 ;
      RECT 2.680 16.280 23.990 16.600 ;
      RECT 2.995 16.830 24.450 17.150 ;
      RECT 1.805 17.290 24.910 17.610 ;
      RECT 1.175 17.750 26.290 18.070 ;
      RECT 1.490 25.110 23.990 25.430 ;
      RECT 2.680 25.570 23.530 25.890 ;
      RECT -1.430 26.760 27.560 27.090 ;
    LAYER met2 ;
      RECT 25.510 -1.195 25.830 25.660 ;
      RECT 25.970 0.000 26.290 26.120 ;
      RECT 25.050 3.220 25.370 25.660 ;
      RECT 24.590 7.540 24.910 25.660 ;
      RECT 24.130 8.000 24.450 25.660 ;
      RECT 23.210 15.820 23.530 25.660 ;
      RECT 23.670 16.280 23.990 25.660 ;
  END
END cmp_pair_p

END LIBRARY
