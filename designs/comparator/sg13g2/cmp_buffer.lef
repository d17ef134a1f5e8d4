# written by dibso build from cmp_buffer.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO cmp_buffer
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN cmp_buffer ;
  SIZE 30.410 BY 27.740 ;
  SYMMETRY X Y ;
  PIN OP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 10.860 27.140 11.160 27.740 ;
    END
  END OP
  PIN ON
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 10.260 27.140 10.560 27.740 ;
    END
  END ON
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 26.800 27.140 27.100 27.740 ;
    END
  END OUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 9.660 27.140 9.960 27.740 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 26.200 27.140 26.500 27.740 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 18.010 0.130 30.280 0.430 ;
      RECT 0.340 0.340 15.540 0.640 ;
      RECT 18.010 0.430 18.310 12.690 ;
      RECT 29.980 0.430 30.280 12.690 ;
      RECT 0.340 0.640 0.640 18.800 ;
      RECT 15.240 0.640 15.540 18.800 ;
      RECT 24.855 1.365 25.145 1.655 ;
      RECT 1.875 1.575 2.165 1.865 ;
      RECT 24.920 1.655 25.080 4.310 ;
      RECT 1.940 1.865 2.100 3.420 ;
      RECT 19.545 1.965 19.835 2.255 ;
      RECT 22.475 1.965 22.765 2.255 ;
      RECT 8.255 2.175 8.545 2.465 ;
      RECT 19.610 2.255 19.770 4.310 ;
      RECT 22.540 2.255 22.700 4.310 ;
      RECT 8.320 2.465 8.480 3.420 ;
      RECT 21.925 2.565 22.215 2.855 ;
      RECT 21.990 2.855 22.150 4.310 ;
      RECT 5.080 3.620 5.340 3.880 ;
      RECT 5.130 3.880 5.290 4.175 ;
      RECT 5.065 4.175 5.355 4.465 ;
      RECT 20.750 4.510 21.010 4.770 ;
      RECT 23.680 4.510 23.940 4.770 ;
      RECT 20.800 4.770 20.960 5.065 ;
      RECT 23.730 4.770 23.890 5.065 ;
      RECT 1.875 4.775 2.165 5.065 ;
      RECT 1.940 5.065 2.100 6.400 ;
      RECT 20.735 5.065 21.025 5.355 ;
      RECT 23.665 5.065 23.955 5.355 ;
      RECT 8.315 5.375 8.605 5.665 ;
      RECT 8.380 5.665 8.540 6.400 ;
      RECT 19.545 5.665 19.835 5.955 ;
      RECT 19.610 5.955 19.770 7.510 ;
      RECT 20.425 6.265 20.715 6.555 ;
      RECT 20.490 6.555 20.650 7.510 ;
      RECT 5.110 6.620 5.370 6.880 ;
      RECT 5.160 6.880 5.320 7.175 ;
      RECT 5.095 7.175 5.385 7.465 ;
      RECT 20.000 7.710 20.260 7.970 ;
      RECT 4.185 7.775 4.475 8.065 ;
      RECT 20.050 7.970 20.210 8.265 ;
      RECT 4.250 8.065 4.410 11.920 ;
      RECT 19.985 8.265 20.275 8.555 ;
      RECT 19.545 8.865 19.835 9.155 ;
      RECT 2.755 8.975 3.045 9.265 ;
      RECT 19.610 9.155 19.770 10.710 ;
      RECT 2.820 9.265 2.980 11.920 ;
      RECT 20.055 9.465 20.345 9.755 ;
      RECT 20.120 9.755 20.280 10.710 ;
      RECT 1.875 10.175 2.165 10.465 ;
      RECT 3.305 10.175 3.595 10.465 ;
      RECT 1.940 10.465 2.100 11.920 ;
      RECT 3.370 10.465 3.530 11.920 ;
      RECT 19.815 10.910 20.075 11.170 ;
      RECT 19.865 11.170 20.025 11.465 ;
      RECT 19.800 11.465 20.090 11.755 ;
      RECT 2.330 12.120 2.590 12.380 ;
      RECT 3.760 12.120 4.020 12.380 ;
      RECT 2.380 12.380 2.540 12.675 ;
      RECT 3.810 12.380 3.970 13.875 ;
      RECT 2.315 12.675 2.605 12.965 ;
      RECT 18.010 12.690 30.280 12.990 ;
      RECT 3.745 13.875 4.035 14.165 ;
      RECT 1.875 14.475 2.165 14.765 ;
      RECT 1.940 14.765 2.100 16.820 ;
      RECT 2.385 15.075 2.675 15.365 ;
      RECT 2.450 15.365 2.610 16.820 ;
      RECT 2.145 17.020 2.405 17.280 ;
      RECT 2.195 17.280 2.355 17.575 ;
      RECT 2.130 17.575 2.420 17.865 ;
      RECT 0.340 18.800 15.540 19.100 ;
    LAYER Metal2 ;
      RECT 26.150 0.080 26.550 0.480 ;
      RECT 9.610 0.290 10.010 0.690 ;
      RECT 24.850 1.360 28.300 1.660 ;
      RECT 1.870 1.570 9.960 1.870 ;
      RECT 19.540 1.960 26.500 2.260 ;
      RECT 8.250 2.170 14.160 2.470 ;
      RECT 21.920 2.560 27.700 2.860 ;
      RECT 5.060 4.170 12.360 4.470 ;
      RECT 1.870 4.770 9.960 5.070 ;
      RECT 20.730 5.060 27.700 5.360 ;
      RECT 8.310 5.370 13.560 5.670 ;
      RECT 19.540 5.660 26.500 5.960 ;
      RECT 20.420 6.260 28.900 6.560 ;
      RECT 5.090 7.170 12.360 7.470 ;
      RECT 4.180 7.770 12.960 8.070 ;
      RECT 19.980 8.260 28.300 8.560 ;
      RECT 19.540 8.860 26.500 9.160 ;
      RECT 2.750 8.970 12.360 9.270 ;
      RECT 20.050 9.460 27.100 9.760 ;
      RECT 1.870 10.170 14.160 10.470 ;
      RECT 19.795 11.460 28.900 11.760 ;
      RECT 2.310 12.670 11.160 12.970 ;
      RECT 3.740 13.870 10.560 14.170 ;
      RECT 1.870 14.470 9.960 14.770 ;
      RECT 2.380 15.070 11.760 15.370 ;
      RECT 2.125 17.570 13.560 17.870 ;
    LAYER Metal3 ;
      RECT 26.200 0.130 26.500 27.140 ;
      RECT 9.660 0.340 9.960 27.140 ;
      RECT 28.000 1.360 28.300 25.540 ;
      RECT 13.860 2.170 14.160 18.170 ;
      RECT 27.400 2.560 27.700 24.340 ;
      RECT 12.060 4.170 12.360 24.340 ;
      RECT 13.260 5.370 13.560 26.740 ;
      RECT 28.600 6.260 28.900 26.740 ;
      RECT 12.660 7.770 12.960 25.540 ;
      RECT 26.800 9.460 27.100 27.140 ;
      RECT 10.860 12.670 11.160 27.140 ;
      RECT 10.260 13.870 10.560 27.140 ;
      RECT 11.460 15.070 11.760 23.140 ;
    LAYER Metal4 ;
      RECT 10.860 20.440 12.860 20.740 ;
      RECT 9.660 21.040 11.660 21.340 ;
      RECT 10.260 21.640 12.260 21.940 ;
      RECT 26.200 22.240 28.200 22.540 ;
      RECT 11.460 22.840 27.100 23.140 ;
      RECT 12.060 24.040 27.700 24.340 ;
      RECT 12.660 25.240 28.300 25.540 ;
      RECT 13.260 26.440 28.900 26.740 ;
  END
END cmp_buffer

END LIBRARY
