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
  SIZE 30.410 BY 25.940 ;
  SYMMETRY X Y ;
  PIN OP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 10.860 25.340 11.160 25.940 ;
    END
  END OP
  PIN ON
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 10.260 25.340 10.560 25.940 ;
    END
  END ON
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 26.800 25.340 27.100 25.940 ;
    END
  END OUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 9.660 25.340 9.960 25.940 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 26.200 25.340 26.500 25.940 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 18.010 0.130 30.280 0.430 ;
      RECT 0.340 0.340 15.540 0.640 ;
      RECT 18.010 0.430 18.310 12.690 ;
      RECT 29.980 0.430 30.280 12.690 ;
      RECT 0.340 0.640 0.640 17.000 ;
      RECT 15.240 0.640 15.540 17.000 ;
      RECT 24.855 1.365 25.145 1.655 ;
      RECT 8.255 1.575 8.545 1.865 ;
      RECT 24.920 1.655 25.080 4.310 ;
      RECT 8.320 1.865 8.480 3.420 ;
      RECT 21.925 1.965 22.215 2.255 ;
      RECT 1.875 2.175 2.165 2.465 ;
      RECT 21.990 2.255 22.150 4.310 ;
      RECT 1.940 2.465 2.100 3.420 ;
      RECT 19.545 2.565 19.835 2.855 ;
      RECT 22.475 2.565 22.765 2.855 ;
      RECT 19.610 2.855 19.770 4.310 ;
      RECT 22.540 2.855 22.700 4.310 ;
      RECT 5.080 3.620 5.340 3.880 ;
      RECT 5.130 3.880 5.290 4.175 ;
      RECT 5.065 4.175 5.355 4.465 ;
      RECT 20.750 4.510 21.010 4.770 ;
      RECT 23.680 4.510 23.940 4.770 ;
      RECT 20.800 4.770 20.960 5.065 ;
      RECT 23.730 4.770 23.890 5.065 ;
      RECT 8.315 4.775 8.605 5.065 ;
      RECT 8.380 5.065 8.540 6.400 ;
      RECT 20.735 5.065 21.025 5.355 ;
      RECT 23.665 5.065 23.955 5.355 ;
      RECT 1.875 5.375 2.165 5.665 ;
      RECT 1.940 5.665 2.100 6.400 ;
      RECT 20.425 5.665 20.715 5.955 ;
      RECT 20.490 5.955 20.650 7.510 ;
      RECT 19.545 6.265 19.835 6.555 ;
      RECT 19.610 6.555 19.770 7.510 ;
      RECT 5.110 6.620 5.370 6.880 ;
      RECT 5.160 6.880 5.320 7.175 ;
      RECT 5.095 7.175 5.385 7.465 ;
      RECT 20.000 7.710 20.260 7.970 ;
      RECT 4.185 7.775 4.475 8.065 ;
      RECT 20.050 7.970 20.210 8.265 ;
      RECT 4.250 8.065 4.410 10.720 ;
      RECT 19.985 8.265 20.275 8.555 ;
      RECT 2.755 8.375 3.045 8.665 ;
      RECT 2.820 8.665 2.980 10.720 ;
      RECT 20.055 8.865 20.345 9.155 ;
      RECT 1.875 8.975 2.165 9.265 ;
      RECT 3.305 8.975 3.595 9.265 ;
      RECT 20.120 9.155 20.280 10.710 ;
      RECT 1.940 9.265 2.100 10.720 ;
      RECT 3.370 9.265 3.530 10.720 ;
      RECT 19.545 9.465 19.835 9.755 ;
      RECT 19.610 9.755 19.770 10.710 ;
      RECT 19.815 10.910 20.075 11.170 ;
      RECT 2.330 10.920 2.590 11.180 ;
      RECT 3.760 10.920 4.020 11.180 ;
      RECT 19.865 11.170 20.025 11.465 ;
      RECT 2.380 11.180 2.540 11.475 ;
      RECT 3.810 11.180 3.970 12.075 ;
      RECT 19.800 11.465 20.090 11.755 ;
      RECT 2.315 11.475 2.605 11.765 ;
      RECT 3.745 12.075 4.035 12.365 ;
      RECT 2.385 12.675 2.675 12.965 ;
      RECT 18.010 12.690 30.280 12.990 ;
      RECT 2.450 12.965 2.610 15.020 ;
      RECT 1.875 13.275 2.165 13.565 ;
      RECT 1.940 13.565 2.100 15.020 ;
      RECT 2.145 15.220 2.405 15.480 ;
      RECT 2.195 15.480 2.355 15.775 ;
      RECT 2.130 15.775 2.420 16.065 ;
      RECT 0.340 17.000 15.540 17.300 ;
    LAYER Metal2 ;
      RECT 26.150 0.080 26.550 0.480 ;
      RECT 9.610 0.290 10.010 0.690 ;
      RECT 24.850 1.360 28.300 1.660 ;
      RECT 8.250 1.570 14.160 1.870 ;
      RECT 21.920 1.960 27.700 2.260 ;
      RECT 1.870 2.170 9.960 2.470 ;
      RECT 19.540 2.560 26.500 2.860 ;
      RECT 5.060 4.170 12.360 4.470 ;
      RECT 8.310 4.770 13.560 5.070 ;
      RECT 20.730 5.060 27.700 5.360 ;
      RECT 1.870 5.370 9.960 5.670 ;
      RECT 20.420 5.660 28.900 5.960 ;
      RECT 19.540 6.260 26.500 6.560 ;
      RECT 5.090 7.170 12.360 7.470 ;
      RECT 4.180 7.770 12.960 8.070 ;
      RECT 19.980 8.260 28.300 8.560 ;
      RECT 2.750 8.370 12.360 8.670 ;
      RECT 20.050 8.860 27.100 9.160 ;
      RECT 1.870 8.970 14.160 9.270 ;
      RECT 19.540 9.460 26.500 9.760 ;
      RECT 19.795 11.460 28.900 11.760 ;
      RECT 2.310 11.470 11.160 11.770 ;
      RECT 3.740 12.070 10.560 12.370 ;
      RECT 2.380 12.670 11.760 12.970 ;
      RECT 1.870 13.270 9.960 13.570 ;
      RECT 2.125 15.770 13.560 16.070 ;
    LAYER Metal3 ;
      RECT 26.200 0.130 26.500 25.340 ;
      RECT 9.660 0.340 9.960 25.340 ;
      RECT 28.000 1.360 28.300 23.740 ;
      RECT 13.860 1.570 14.160 16.370 ;
      RECT 27.400 1.960 27.700 22.540 ;
      RECT 12.060 4.170 12.360 22.540 ;
      RECT 13.260 4.770 13.560 24.940 ;
      RECT 28.600 5.660 28.900 24.940 ;
      RECT 12.660 7.770 12.960 23.740 ;
      RECT 26.800 8.860 27.100 25.340 ;
      RECT 10.860 11.470 11.160 25.340 ;
      RECT 10.260 12.070 10.560 25.340 ;
      RECT 11.460 12.670 11.760 21.340 ;
    LAYER Metal4 ;
      RECT 10.860 18.640 12.860 18.940 ;
      RECT 9.660 19.240 11.660 19.540 ;
      RECT 10.260 19.840 12.260 20.140 ;
      RECT 26.200 20.440 28.200 20.740 ;
      RECT 11.460 21.040 27.100 21.340 ;
      RECT 12.060 22.240 27.700 22.540 ;
      RECT 12.660 23.440 28.300 23.740 ;
      RECT 13.260 24.640 28.900 24.940 ;
  END
END cmp_buffer

END LIBRARY
