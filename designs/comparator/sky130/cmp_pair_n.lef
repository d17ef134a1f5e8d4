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
  SIZE 24.560 BY 27.340 ;
  SYMMETRY X Y ;
  PIN INP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 17.530 24.380 17.850 24.840 ;
    END
  END INP
  PIN INN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 17.990 24.380 18.310 24.840 ;
    END
  END INN
  PIN DN1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 18.450 24.380 18.770 24.840 ;
    END
  END DN1
  PIN DN2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 18.910 24.380 19.230 24.840 ;
    END
  END DN2
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 19.370 24.380 19.690 24.840 ;
    END
  END VBN
  PIN VCN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 19.830 24.380 20.150 24.840 ;
    END
  END VCN
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 20.290 24.380 20.610 24.840 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT -1.430 -1.200 22.800 -0.870 ;
      RECT -1.430 -0.870 -1.100 3.750 ;
      RECT 22.470 -0.870 22.800 3.750 ;
      RECT 8.020 0.075 8.190 3.555 ;
      RECT 10.860 0.075 11.030 3.555 ;
      RECT 2.900 0.535 3.070 3.555 ;
      RECT 11.420 0.535 11.590 3.555 ;
      RECT 5.180 0.995 5.350 3.555 ;
      RECT 5.740 0.995 5.910 3.555 ;
      RECT 8.580 0.995 8.750 3.555 ;
      RECT 13.700 0.995 13.870 3.555 ;
      RECT 0.060 1.525 0.230 3.750 ;
      RECT 2.340 1.525 2.510 3.750 ;
      RECT 14.260 1.525 14.430 3.750 ;
      RECT 16.540 1.525 16.710 3.750 ;
      RECT -1.430 3.750 2.510 4.080 ;
      RECT 4.040 3.750 4.210 4.525 ;
      RECT 6.880 3.750 7.050 5.445 ;
      RECT 9.720 3.750 9.890 5.445 ;
      RECT 12.560 3.750 12.730 4.525 ;
      RECT 14.260 3.750 22.800 4.080 ;
      RECT -1.430 4.080 -1.100 9.500 ;
      RECT 22.470 4.080 22.800 9.500 ;
      RECT 5.180 5.825 5.350 9.305 ;
      RECT 13.700 5.825 13.870 9.305 ;
      RECT 5.740 6.285 5.910 9.305 ;
      RECT 8.580 6.285 8.750 9.305 ;
      RECT 2.900 6.745 3.070 9.305 ;
      RECT 8.020 6.745 8.190 9.305 ;
      RECT 10.860 6.745 11.030 9.305 ;
      RECT 11.420 6.745 11.590 9.305 ;
      RECT 0.060 7.275 0.230 9.500 ;
      RECT 2.340 7.275 2.510 9.500 ;
      RECT 14.260 7.275 14.430 9.500 ;
      RECT 16.540 7.275 16.710 9.500 ;
      RECT -1.430 9.500 2.510 9.830 ;
      RECT 4.040 9.500 4.210 10.275 ;
      RECT 6.880 9.500 7.050 11.195 ;
      RECT 9.720 9.500 9.890 11.195 ;
      RECT 12.560 9.500 12.730 10.275 ;
      RECT 14.260 9.500 22.800 9.830 ;
      RECT -1.430 9.830 -1.100 16.170 ;
      RECT 22.470 9.830 22.800 16.170 ;
      RECT 8.020 11.575 8.190 15.975 ;
      RECT 10.860 11.575 11.030 15.975 ;
      RECT 5.180 12.495 5.350 15.975 ;
      RECT 13.700 12.495 13.870 15.975 ;
      RECT 2.900 13.415 3.070 15.975 ;
      RECT 5.740 13.415 5.910 15.975 ;
      RECT 8.580 13.415 8.750 15.975 ;
      RECT 11.420 13.415 11.590 15.975 ;
      RECT 0.060 13.945 0.230 16.170 ;
      RECT 2.340 13.945 2.510 16.170 ;
      RECT 14.260 13.945 14.430 16.170 ;
      RECT 16.540 13.945 16.710 16.170 ;
      RECT -1.430 16.170 2.510 16.500 ;
      RECT 4.040 16.170 4.210 16.945 ;
      RECT 6.880 16.170 7.050 17.865 ;
      RECT 9.720 16.170 9.890 17.865 ;
      RECT 12.560 16.170 12.730 16.945 ;
      RECT 14.260 16.170 22.800 16.500 ;
      RECT -1.430 16.500 -1.100 22.840 ;
      RECT 22.470 16.500 22.800 22.840 ;
      RECT 8.020 18.245 8.190 22.645 ;
      RECT 10.860 18.245 11.030 22.645 ;
      RECT 5.180 19.165 5.350 22.645 ;
      RECT 13.700 19.165 13.870 22.645 ;
      RECT 2.900 20.085 3.070 22.645 ;
      RECT 5.740 20.085 5.910 22.645 ;
      RECT 8.580 20.085 8.750 22.645 ;
      RECT 11.420 20.085 11.590 22.645 ;
      RECT 0.060 20.615 0.230 22.840 ;
      RECT 2.340 20.615 2.510 22.840 ;
      RECT 14.260 20.615 14.430 22.840 ;
      RECT 16.540 20.615 16.710 22.840 ;
      RECT -1.430 22.840 2.510 23.170 ;
      RECT 4.040 22.840 4.210 23.615 ;
      RECT 6.880 22.840 7.050 24.535 ;
      RECT 9.720 22.840 9.890 24.535 ;
      RECT 12.560 22.840 12.730 23.615 ;
      RECT 14.260 22.840 22.800 23.170 ;
      RECT -1.430 23.170 -1.100 25.480 ;
      RECT 22.470 23.170 22.800 25.480 ;
      RECT -1.430 25.480 22.800 25.810 ;
    LAYER met1 ;
      RECT -1.430 -1.200 22.800 -0.870 ;
      RECT -1.430 -0.870 -1.100 25.480 ;
      RECT 22.470 -0.870 22.800 25.480 ;
      RECT 7.945 0.000 21.530 0.320 ;
      RECT 2.825 0.460 20.610 0.780 ;
      RECT 5.105 0.920 21.070 1.240 ;
      RECT 3.965 4.280 19.690 4.600 ;
      RECT 6.805 5.200 20.150 5.520 ;
      RECT 5.105 5.750 21.530 6.070 ;
      RECT 5.665 6.210 20.610 6.530 ;
      RECT 2.825 6.670 21.070 6.990 ;
      RECT 3.965 10.030 20.150 10.350 ;
      RECT 6.805 10.950 19.690 11.270 ;
      RECT 7.945 11.500 19.230 11.820 ;
      RECT 5.105 12.420 18.770 12.740 ;
      RECT 2.825 13.340 21.530 13.660 ;
      RECT 3.965 16.700 17.850 17.020 ;
      RECT 6.805 17.620 18.310 17.940 ;
      RECT 7.945 18.170 18.770 18.490 ;
      RECT 5.105 19.090 19.230 19.410 ;
      RECT 2.825 20.010 21.530 20.330 ;
      RECT 3.965 23.370 18.310 23.690 ;
      RECT 6.805 24.290 17.850 24.610 ;
      RECT -1.430 25.480 22.800 25.810 ;
    LAYER met2 ;
      RECT 20.290 -1.195 20.610 24.380 ;
      RECT 21.210 0.000 21.530 24.840 ;
      RECT 20.750 0.920 21.070 24.840 ;
      RECT 19.370 4.280 19.690 24.380 ;
      RECT 19.830 5.200 20.150 24.380 ;
      RECT 18.910 11.500 19.230 24.380 ;
      RECT 18.450 12.420 18.770 24.380 ;
      RECT 17.530 16.700 17.850 24.380 ;
      RECT 17.990 17.620 18.310 24.380 ;
  END
END cmp_pair_n

END LIBRARY
