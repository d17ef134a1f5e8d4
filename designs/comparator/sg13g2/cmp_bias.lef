# written by dibso build from cmp_bias.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO cmp_bias
  CLASS BLOCK ;
  ORIGIN 1.270 0.000 ;
  FOREIGN cmp_bias ;
  SIZE 23.280 BY 26.600 ;
  SYMMETRY X Y ;
  PIN VBN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 13.350 24.730 13.650 25.330 ;
    END
  END VBN
  PIN VBP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.750 24.730 7.050 25.330 ;
    END
  END VBP
  PIN VCN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 10.350 24.730 10.650 25.330 ;
    END
  END VCN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 19.950 24.730 20.250 25.330 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 19.350 24.730 19.650 25.330 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -0.930 0.130 21.670 0.430 ;
      RECT -0.930 0.430 -0.630 19.040 ;
      RECT 21.370 0.430 21.670 19.040 ;
      RECT 10.385 1.065 10.675 1.355 ;
      RECT 11.000 1.310 11.160 2.865 ;
      RECT 13.380 1.310 13.540 2.865 ;
      RECT 10.450 1.355 10.610 3.310 ;
      RECT 13.865 1.665 14.155 1.955 ;
      RECT 13.930 1.955 14.090 3.290 ;
      RECT 16.305 2.265 16.595 2.555 ;
      RECT 16.370 2.555 16.530 3.290 ;
      RECT 0.005 2.865 0.295 3.155 ;
      RECT 10.935 2.865 11.225 3.155 ;
      RECT 13.315 2.865 13.605 3.155 ;
      RECT 0.070 3.155 0.230 3.310 ;
      RECT 11.000 3.155 11.160 3.310 ;
      RECT 13.380 3.155 13.540 3.310 ;
      RECT 5.195 3.470 5.485 3.810 ;
      RECT 15.085 3.470 15.375 3.810 ;
      RECT 12.140 3.510 12.400 3.770 ;
      RECT 12.190 3.770 12.350 4.095 ;
      RECT 12.125 4.095 12.415 4.385 ;
      RECT 0.070 4.710 0.230 8.265 ;
      RECT 1.450 4.710 1.610 7.665 ;
      RECT 2.000 4.710 2.160 8.265 ;
      RECT 3.380 4.710 3.540 7.665 ;
      RECT 5.795 5.865 6.085 6.155 ;
      RECT 13.655 5.865 13.945 6.155 ;
      RECT 16.585 5.865 16.875 6.155 ;
      RECT 5.860 6.155 6.020 8.710 ;
      RECT 13.720 6.155 13.880 8.710 ;
      RECT 16.650 6.155 16.810 8.710 ;
      RECT 5.245 6.465 5.535 6.755 ;
      RECT 10.790 6.710 10.950 7.665 ;
      RECT 13.170 6.710 13.330 8.265 ;
      RECT 16.100 6.710 16.260 7.665 ;
      RECT 19.030 6.710 19.190 8.265 ;
      RECT 5.310 6.755 5.470 8.710 ;
      RECT 3.865 7.065 4.155 7.355 ;
      RECT 10.175 7.065 10.465 7.355 ;
      RECT 3.930 7.355 4.090 8.710 ;
      RECT 10.240 7.355 10.400 8.710 ;
      RECT 1.385 7.665 1.675 7.955 ;
      RECT 3.315 7.665 3.605 7.955 ;
      RECT 10.725 7.665 11.015 7.955 ;
      RECT 16.035 7.665 16.325 7.955 ;
      RECT 1.450 7.955 1.610 8.710 ;
      RECT 3.380 7.955 3.540 8.710 ;
      RECT 10.790 7.955 10.950 8.710 ;
      RECT 16.100 7.955 16.260 8.710 ;
      RECT 0.005 8.265 0.295 8.555 ;
      RECT 1.935 8.265 2.225 8.555 ;
      RECT 13.105 8.265 13.395 8.555 ;
      RECT 18.965 8.265 19.255 8.555 ;
      RECT 0.070 8.555 0.230 8.710 ;
      RECT 2.000 8.555 2.160 8.710 ;
      RECT 13.170 8.555 13.330 8.710 ;
      RECT 19.030 8.555 19.190 8.710 ;
      RECT 0.695 8.870 0.985 9.210 ;
      RECT 2.625 8.870 2.915 9.210 ;
      RECT 11.915 8.870 12.205 9.210 ;
      RECT 14.845 8.870 15.135 9.210 ;
      RECT 4.570 8.910 4.830 9.170 ;
      RECT 8.000 8.910 8.260 9.170 ;
      RECT 17.790 8.910 18.050 9.170 ;
      RECT 4.620 9.170 4.780 9.495 ;
      RECT 8.050 9.170 8.210 9.495 ;
      RECT 17.840 9.170 18.000 9.495 ;
      RECT 4.555 9.495 4.845 9.785 ;
      RECT 7.985 9.495 8.275 9.785 ;
      RECT 17.775 9.495 18.065 9.785 ;
      RECT 0.070 10.110 0.230 11.665 ;
      RECT 2.450 10.110 2.610 11.065 ;
      RECT 3.000 10.110 3.160 11.665 ;
      RECT 5.380 10.110 5.540 11.065 ;
      RECT 5.930 10.110 6.090 11.665 ;
      RECT 8.310 10.110 8.470 11.065 ;
      RECT 8.860 10.110 9.020 11.665 ;
      RECT 11.240 10.110 11.400 11.065 ;
      RECT 11.790 10.110 11.950 11.665 ;
      RECT 14.170 10.110 14.330 11.065 ;
      RECT 14.720 10.110 14.880 11.665 ;
      RECT 17.100 10.110 17.260 11.065 ;
      RECT 17.650 10.110 17.810 11.665 ;
      RECT 20.030 10.110 20.190 11.065 ;
      RECT 2.385 11.065 2.675 11.355 ;
      RECT 5.315 11.065 5.605 11.355 ;
      RECT 8.245 11.065 8.535 11.355 ;
      RECT 11.175 11.065 11.465 11.355 ;
      RECT 14.105 11.065 14.395 11.355 ;
      RECT 17.035 11.065 17.325 11.355 ;
      RECT 19.965 11.065 20.255 11.355 ;
      RECT 2.450 11.355 2.610 12.110 ;
      RECT 5.380 11.355 5.540 12.110 ;
      RECT 8.310 11.355 8.470 12.110 ;
      RECT 11.240 11.355 11.400 12.110 ;
      RECT 14.170 11.355 14.330 12.110 ;
      RECT 17.100 11.355 17.260 12.110 ;
      RECT 20.030 11.355 20.190 12.110 ;
      RECT 0.005 11.665 0.295 11.955 ;
      RECT 2.935 11.665 3.225 11.955 ;
      RECT 5.865 11.665 6.155 11.955 ;
      RECT 8.795 11.665 9.085 11.955 ;
      RECT 11.725 11.665 12.015 11.955 ;
      RECT 14.655 11.665 14.945 11.955 ;
      RECT 17.585 11.665 17.875 11.955 ;
      RECT 0.070 11.955 0.230 12.110 ;
      RECT 3.000 11.955 3.160 12.110 ;
      RECT 5.930 11.955 6.090 12.110 ;
      RECT 8.860 11.955 9.020 12.110 ;
      RECT 11.790 11.955 11.950 12.110 ;
      RECT 14.720 11.955 14.880 12.110 ;
      RECT 17.650 11.955 17.810 12.110 ;
      RECT 1.195 12.270 1.485 12.610 ;
      RECT 4.125 12.270 4.415 12.610 ;
      RECT 7.055 12.270 7.345 12.610 ;
      RECT 9.985 12.270 10.275 12.610 ;
      RECT 12.915 12.270 13.205 12.610 ;
      RECT 15.845 12.270 16.135 12.610 ;
      RECT 18.775 12.270 19.065 12.610 ;
      RECT 0.070 13.020 0.230 14.575 ;
      RECT 2.450 13.020 2.610 13.975 ;
      RECT 3.000 13.020 3.160 14.575 ;
      RECT 5.380 13.020 5.540 13.975 ;
      RECT 5.930 13.020 6.090 14.575 ;
      RECT 8.310 13.020 8.470 13.975 ;
      RECT 8.860 13.020 9.020 14.575 ;
      RECT 11.240 13.020 11.400 13.975 ;
      RECT 11.790 13.020 11.950 14.575 ;
      RECT 14.170 13.020 14.330 13.975 ;
      RECT 14.720 13.020 14.880 14.575 ;
      RECT 17.100 13.020 17.260 13.975 ;
      RECT 17.650 13.020 17.810 14.575 ;
      RECT 20.030 13.020 20.190 13.975 ;
      RECT 2.385 13.975 2.675 14.265 ;
      RECT 5.315 13.975 5.605 14.265 ;
      RECT 8.245 13.975 8.535 14.265 ;
      RECT 11.175 13.975 11.465 14.265 ;
      RECT 14.105 13.975 14.395 14.265 ;
      RECT 17.035 13.975 17.325 14.265 ;
      RECT 19.965 13.975 20.255 14.265 ;
      RECT 2.450 14.265 2.610 15.020 ;
      RECT 5.380 14.265 5.540 15.020 ;
      RECT 8.310 14.265 8.470 15.020 ;
      RECT 11.240 14.265 11.400 15.020 ;
      RECT 14.170 14.265 14.330 15.020 ;
      RECT 17.100 14.265 17.260 15.020 ;
      RECT 20.030 14.265 20.190 15.020 ;
      RECT 0.005 14.575 0.295 14.865 ;
      RECT 2.935 14.575 3.225 14.865 ;
      RECT 5.865 14.575 6.155 14.865 ;
      RECT 8.795 14.575 9.085 14.865 ;
      RECT 11.725 14.575 12.015 14.865 ;
      RECT 14.655 14.575 14.945 14.865 ;
      RECT 17.585 14.575 17.875 14.865 ;
      RECT 0.070 14.865 0.230 15.020 ;
      RECT 3.000 14.865 3.160 15.020 ;
      RECT 5.930 14.865 6.090 15.020 ;
      RECT 8.860 14.865 9.020 15.020 ;
      RECT 11.790 14.865 11.950 15.020 ;
      RECT 14.720 14.865 14.880 15.020 ;
      RECT 17.650 14.865 17.810 15.020 ;
      RECT 1.195 15.180 1.485 15.520 ;
      RECT 4.125 15.180 4.415 15.520 ;
      RECT 7.055 15.180 7.345 15.520 ;
      RECT 9.985 15.180 10.275 15.520 ;
      RECT 12.915 15.180 13.205 15.520 ;
      RECT 15.845 15.180 16.135 15.520 ;
      RECT 18.775 15.180 19.065 15.520 ;
      RECT 0.070 15.930 0.230 17.485 ;
      RECT 2.450 15.930 2.610 17.485 ;
      RECT 3.000 15.930 3.160 16.885 ;
      RECT 5.380 15.930 5.540 16.285 ;
      RECT 5.930 15.930 6.090 16.885 ;
      RECT 8.310 15.930 8.470 16.285 ;
      RECT 8.860 15.930 9.020 16.885 ;
      RECT 11.240 15.930 11.400 16.285 ;
      RECT 11.790 15.930 11.950 16.885 ;
      RECT 14.170 15.930 14.330 16.285 ;
      RECT 14.720 15.930 14.880 16.885 ;
      RECT 17.100 15.930 17.260 16.285 ;
      RECT 17.650 15.930 17.810 16.885 ;
      RECT 20.030 15.930 20.190 16.285 ;
      RECT 5.315 16.285 5.605 16.575 ;
      RECT 8.245 16.285 8.535 16.575 ;
      RECT 11.175 16.285 11.465 16.575 ;
      RECT 14.105 16.285 14.395 16.575 ;
      RECT 17.035 16.285 17.325 16.575 ;
      RECT 19.965 16.285 20.255 16.575 ;
      RECT 5.380 16.575 5.540 17.930 ;
      RECT 8.310 16.575 8.470 17.930 ;
      RECT 11.240 16.575 11.400 17.930 ;
      RECT 14.170 16.575 14.330 17.930 ;
      RECT 17.100 16.575 17.260 17.930 ;
      RECT 20.030 16.575 20.190 17.930 ;
      RECT 2.935 16.885 3.225 17.175 ;
      RECT 5.865 16.885 6.155 17.175 ;
      RECT 8.795 16.885 9.085 17.175 ;
      RECT 11.725 16.885 12.015 17.175 ;
      RECT 14.655 16.885 14.945 17.175 ;
      RECT 17.585 16.885 17.875 17.175 ;
      RECT 3.000 17.175 3.160 17.930 ;
      RECT 5.930 17.175 6.090 17.930 ;
      RECT 8.860 17.175 9.020 17.930 ;
      RECT 11.790 17.175 11.950 17.930 ;
      RECT 14.720 17.175 14.880 17.930 ;
      RECT 17.650 17.175 17.810 17.930 ;
      RECT 0.005 17.485 0.295 17.775 ;
      RECT 2.385 17.485 2.675 17.775 ;
      RECT 0.070 17.775 0.230 17.930 ;
      RECT 2.450 17.775 2.610 17.930 ;
      RECT 1.195 18.090 1.485 18.430 ;
      RECT 4.125 18.090 4.415 18.430 ;
      RECT 7.055 18.090 7.345 18.430 ;
      RECT 9.985 18.090 10.275 18.430 ;
      RECT 12.915 18.090 13.205 18.430 ;
      RECT 15.845 18.090 16.135 18.430 ;
      RECT 18.775 18.090 19.065 18.430 ;
      RECT -0.930 19.040 21.670 19.340 ;
      RECT -0.930 20.410 21.670 20.710 ;
      RECT -0.930 20.710 -0.630 25.960 ;
      RECT 21.370 20.710 21.670 25.960 ;
      RECT 0.005 21.375 0.295 21.665 ;
      RECT 20.445 21.375 20.735 21.665 ;
      RECT 0.070 21.665 0.230 21.800 ;
      RECT 20.510 21.665 20.670 21.800 ;
      RECT 10.225 21.980 10.515 22.320 ;
      RECT 8.245 22.605 8.535 22.895 ;
      RECT 11.175 22.605 11.465 22.895 ;
      RECT 14.105 22.605 14.395 22.895 ;
      RECT 0.070 22.850 0.230 24.405 ;
      RECT 2.450 22.850 2.610 23.805 ;
      RECT 3.000 22.850 3.160 24.405 ;
      RECT 5.380 22.850 5.540 23.205 ;
      RECT 5.930 22.850 6.090 24.405 ;
      RECT 8.860 22.850 9.020 24.405 ;
      RECT 11.790 22.850 11.950 24.405 ;
      RECT 14.720 22.850 14.880 24.405 ;
      RECT 17.100 22.850 17.260 23.805 ;
      RECT 17.650 22.850 17.810 24.405 ;
      RECT 20.030 22.850 20.190 23.205 ;
      RECT 8.310 22.895 8.470 24.850 ;
      RECT 11.240 22.895 11.400 24.850 ;
      RECT 14.170 22.895 14.330 24.850 ;
      RECT 5.315 23.205 5.605 23.495 ;
      RECT 19.965 23.205 20.255 23.495 ;
      RECT 5.380 23.495 5.540 24.850 ;
      RECT 20.030 23.495 20.190 24.850 ;
      RECT 2.385 23.805 2.675 24.095 ;
      RECT 17.035 23.805 17.325 24.095 ;
      RECT 2.450 24.095 2.610 24.850 ;
      RECT 17.100 24.095 17.260 24.850 ;
      RECT 0.005 24.405 0.295 24.695 ;
      RECT 2.935 24.405 3.225 24.695 ;
      RECT 5.865 24.405 6.155 24.695 ;
      RECT 8.795 24.405 9.085 24.695 ;
      RECT 11.725 24.405 12.015 24.695 ;
      RECT 14.655 24.405 14.945 24.695 ;
      RECT 17.585 24.405 17.875 24.695 ;
      RECT 0.070 24.695 0.230 24.850 ;
      RECT 3.000 24.695 3.160 24.850 ;
      RECT 5.930 24.695 6.090 24.850 ;
      RECT 8.860 24.695 9.020 24.850 ;
      RECT 11.790 24.695 11.950 24.850 ;
      RECT 14.720 24.695 14.880 24.850 ;
      RECT 17.650 24.695 17.810 24.850 ;
      RECT 1.195 25.010 1.485 25.350 ;
      RECT 4.125 25.010 4.415 25.350 ;
      RECT 7.055 25.010 7.345 25.350 ;
      RECT 9.985 25.010 10.275 25.350 ;
      RECT 12.915 25.010 13.205 25.350 ;
      RECT 15.845 25.010 16.135 25.350 ;
      RECT 18.775 25.010 19.065 25.350 ;
      RECT -0.930 25.960 21.670 26.260 ;
    LAYER Metal2 ;
      RECT 10.350 1.060 10.950 1.360 ;
      RECT 9.750 1.660 14.160 1.960 ;
      RECT 6.750 2.260 16.600 2.560 ;
      RECT -0.930 2.860 11.230 3.160 ;
      RECT 13.310 2.860 19.050 3.160 ;
      RECT 5.190 3.490 10.650 3.790 ;
      RECT 15.080 3.490 19.050 3.790 ;
      RECT 9.750 4.090 12.420 4.390 ;
      RECT 5.790 5.860 21.670 6.160 ;
      RECT 5.240 6.460 8.250 6.760 ;
      RECT 3.860 7.060 10.470 7.360 ;
      RECT 1.380 7.660 7.050 7.960 ;
      RECT 10.720 7.660 16.330 7.960 ;
      RECT 0.000 8.260 11.250 8.560 ;
      RECT 13.100 8.260 13.700 8.560 ;
      RECT 18.750 8.260 19.350 8.560 ;
      RECT 0.690 8.890 12.210 9.190 ;
      RECT 13.350 8.890 15.140 9.190 ;
      RECT 4.550 9.490 8.280 9.790 ;
      RECT 9.750 9.490 18.070 9.790 ;
      RECT 2.380 11.060 20.260 11.360 ;
      RECT 0.000 11.660 17.880 11.960 ;
      RECT 1.190 12.290 19.070 12.590 ;
      RECT 2.380 13.970 20.260 14.270 ;
      RECT 0.000 14.570 17.880 14.870 ;
      RECT 1.190 15.200 19.070 15.500 ;
      RECT 5.310 16.280 20.260 16.580 ;
      RECT 2.930 16.880 17.880 17.180 ;
      RECT -0.930 17.480 0.300 17.780 ;
      RECT 2.380 17.480 10.050 17.780 ;
      RECT 1.190 18.110 19.070 18.410 ;
      RECT 19.300 18.990 19.700 19.390 ;
      RECT 19.900 20.360 20.300 20.760 ;
      RECT -0.930 21.370 0.300 21.670 ;
      RECT 18.750 21.370 20.740 21.670 ;
      RECT 10.220 22.000 10.820 22.300 ;
      RECT 8.240 22.600 14.400 22.900 ;
      RECT 5.310 23.200 10.050 23.500 ;
      RECT 10.350 23.200 20.260 23.500 ;
      RECT 2.380 23.800 7.050 24.100 ;
      RECT 7.950 23.800 17.330 24.100 ;
      RECT -0.930 24.400 17.880 24.700 ;
      RECT 1.190 25.030 19.070 25.330 ;
    LAYER Metal3 ;
      RECT 10.350 1.060 10.650 24.730 ;
      RECT 9.750 1.660 10.050 23.500 ;
      RECT 6.750 2.260 7.050 24.730 ;
      RECT 18.750 2.860 19.050 21.670 ;
      RECT 7.950 6.460 8.250 24.100 ;
      RECT 8.550 7.060 8.850 17.180 ;
      RECT 10.950 8.260 11.250 16.580 ;
      RECT 13.350 8.260 13.650 24.730 ;
      RECT 19.350 19.040 19.650 24.730 ;
      RECT 19.950 20.410 20.250 24.730 ;
      RECT 6.750 25.330 7.050 25.480 ;
      RECT 10.350 25.330 10.650 25.480 ;
      RECT 13.350 25.330 13.650 25.480 ;
      RECT 19.350 25.330 19.650 25.480 ;
      RECT 19.950 25.330 20.250 25.480 ;
  END
END cmp_bias

END LIBRARY
