# Written by layout/lef_magic.tcl from the layout of icc_add8_dmlb and layout/template.tcl.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO icc_add8_dmlb
  CLASS BLOCK ;
  FOREIGN icc_add8_dmlb ;
  ORIGIN 0.000 0.000 ;
  SIZE 53.760 BY 8.160 ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.535 1.430 4.610 1.650 ;
      LAYER Metal2 ;
        RECT 1.580 1.640 1.780 2.060 ;
        RECT 1.535 1.440 1.825 1.640 ;
        RECT 1.580 1.340 1.780 1.440 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.255 1.430 11.330 1.650 ;
      LAYER Metal2 ;
        RECT 8.300 1.640 8.500 2.060 ;
        RECT 8.255 1.440 8.545 1.640 ;
        RECT 8.300 1.340 8.500 1.440 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 14.975 1.430 18.050 1.650 ;
      LAYER Metal2 ;
        RECT 15.020 1.640 15.220 2.060 ;
        RECT 14.975 1.440 15.265 1.640 ;
        RECT 15.020 1.340 15.220 1.440 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 21.695 1.430 24.770 1.650 ;
      LAYER Metal2 ;
        RECT 21.740 1.640 21.940 2.060 ;
        RECT 21.695 1.440 21.985 1.640 ;
        RECT 21.740 1.340 21.940 1.440 ;
    END
  END A3
  PIN A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 28.415 1.430 31.490 1.650 ;
      LAYER Metal2 ;
        RECT 28.460 1.640 28.660 2.060 ;
        RECT 28.415 1.440 28.705 1.640 ;
        RECT 28.460 1.340 28.660 1.440 ;
    END
  END A4
  PIN A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 35.135 1.430 38.210 1.650 ;
      LAYER Metal2 ;
        RECT 35.180 1.640 35.380 2.060 ;
        RECT 35.135 1.440 35.425 1.640 ;
        RECT 35.180 1.340 35.380 1.440 ;
    END
  END A5
  PIN A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 41.855 1.430 44.930 1.650 ;
      LAYER Metal2 ;
        RECT 41.900 1.640 42.100 2.060 ;
        RECT 41.855 1.440 42.145 1.640 ;
        RECT 41.900 1.340 42.100 1.440 ;
    END
  END A6
  PIN A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 48.575 1.430 51.650 1.650 ;
      LAYER Metal2 ;
        RECT 48.620 1.640 48.820 2.060 ;
        RECT 48.575 1.440 48.865 1.640 ;
        RECT 48.620 1.340 48.820 1.440 ;
    END
  END A7
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.310 6.510 4.100 6.730 ;
        RECT 3.840 1.850 5.120 2.070 ;
      LAYER Metal2 ;
        RECT 3.500 6.720 3.700 6.820 ;
        RECT 3.455 6.520 3.745 6.720 ;
        RECT 3.500 6.100 3.700 6.520 ;
    END
  END B0
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.030 6.510 10.820 6.730 ;
        RECT 10.560 1.850 11.840 2.070 ;
      LAYER Metal2 ;
        RECT 10.220 6.720 10.420 6.820 ;
        RECT 10.175 6.520 10.465 6.720 ;
        RECT 10.220 6.100 10.420 6.520 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 15.750 6.510 17.540 6.730 ;
        RECT 17.280 1.850 18.560 2.070 ;
      LAYER Metal2 ;
        RECT 16.940 6.720 17.140 6.820 ;
        RECT 16.895 6.520 17.185 6.720 ;
        RECT 16.940 6.100 17.140 6.520 ;
    END
  END B2
  PIN B3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 22.470 6.510 24.260 6.730 ;
        RECT 24.000 1.850 25.280 2.070 ;
      LAYER Metal2 ;
        RECT 23.660 6.720 23.860 6.820 ;
        RECT 23.615 6.520 23.905 6.720 ;
        RECT 23.660 6.100 23.860 6.520 ;
    END
  END B3
  PIN B4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 29.190 6.510 30.980 6.730 ;
        RECT 30.720 1.850 32.000 2.070 ;
      LAYER Metal2 ;
        RECT 30.380 6.720 30.580 6.820 ;
        RECT 30.335 6.520 30.625 6.720 ;
        RECT 30.380 6.100 30.580 6.520 ;
    END
  END B4
  PIN B5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 35.910 6.510 37.700 6.730 ;
        RECT 37.440 1.850 38.720 2.070 ;
      LAYER Metal2 ;
        RECT 37.100 6.720 37.300 6.820 ;
        RECT 37.055 6.520 37.345 6.720 ;
        RECT 37.100 6.100 37.300 6.520 ;
    END
  END B5
  PIN B6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 42.630 6.510 44.420 6.730 ;
        RECT 44.160 1.850 45.440 2.070 ;
      LAYER Metal2 ;
        RECT 43.820 6.720 44.020 6.820 ;
        RECT 43.775 6.520 44.065 6.720 ;
        RECT 43.820 6.100 44.020 6.520 ;
    END
  END B6
  PIN B7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 49.350 6.510 51.140 6.730 ;
        RECT 50.880 1.850 52.160 2.070 ;
      LAYER Metal2 ;
        RECT 50.540 6.720 50.740 6.820 ;
        RECT 50.495 6.520 50.785 6.720 ;
        RECT 50.540 6.100 50.740 6.520 ;
    END
  END B7
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.820 6.090 5.120 6.310 ;
        RECT 0.000 1.850 3.080 2.070 ;
    END
  END CI
  PIN S0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.525 7.355 0.785 7.510 ;
        RECT 0.525 7.065 0.825 7.355 ;
        RECT 0.525 6.910 0.785 7.065 ;
        RECT 0.525 5.145 0.785 5.490 ;
        RECT 0.525 4.855 0.825 5.145 ;
        RECT 0.525 4.510 0.785 4.855 ;
      LAYER Metal2 ;
        RECT 0.620 4.855 0.820 7.355 ;
    END
  END S0
  PIN S1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.245 7.355 7.505 7.510 ;
        RECT 7.245 7.065 7.545 7.355 ;
        RECT 7.245 6.910 7.505 7.065 ;
        RECT 7.245 5.145 7.505 5.490 ;
        RECT 7.245 4.855 7.545 5.145 ;
        RECT 7.245 4.510 7.505 4.855 ;
      LAYER Metal2 ;
        RECT 7.340 4.855 7.540 7.355 ;
    END
  END S1
  PIN S2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 13.965 7.355 14.225 7.510 ;
        RECT 13.965 7.065 14.265 7.355 ;
        RECT 13.965 6.910 14.225 7.065 ;
        RECT 13.965 5.145 14.225 5.490 ;
        RECT 13.965 4.855 14.265 5.145 ;
        RECT 13.965 4.510 14.225 4.855 ;
      LAYER Metal2 ;
        RECT 14.060 4.855 14.260 7.355 ;
    END
  END S2
  PIN S3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 20.685 7.355 20.945 7.510 ;
        RECT 20.685 7.065 20.985 7.355 ;
        RECT 20.685 6.910 20.945 7.065 ;
        RECT 20.685 5.145 20.945 5.490 ;
        RECT 20.685 4.855 20.985 5.145 ;
        RECT 20.685 4.510 20.945 4.855 ;
      LAYER Metal2 ;
        RECT 20.780 4.855 20.980 7.355 ;
    END
  END S3
  PIN S4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 27.405 7.355 27.665 7.510 ;
        RECT 27.405 7.065 27.705 7.355 ;
        RECT 27.405 6.910 27.665 7.065 ;
        RECT 27.405 5.145 27.665 5.490 ;
        RECT 27.405 4.855 27.705 5.145 ;
        RECT 27.405 4.510 27.665 4.855 ;
      LAYER Metal2 ;
        RECT 27.500 4.855 27.700 7.355 ;
    END
  END S4
  PIN S5
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 34.125 7.355 34.385 7.510 ;
        RECT 34.125 7.065 34.425 7.355 ;
        RECT 34.125 6.910 34.385 7.065 ;
        RECT 34.125 5.145 34.385 5.490 ;
        RECT 34.125 4.855 34.425 5.145 ;
        RECT 34.125 4.510 34.385 4.855 ;
      LAYER Metal2 ;
        RECT 34.220 4.855 34.420 7.355 ;
    END
  END S5
  PIN S6
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 40.845 7.355 41.105 7.510 ;
        RECT 40.845 7.065 41.145 7.355 ;
        RECT 40.845 6.910 41.105 7.065 ;
        RECT 40.845 5.145 41.105 5.490 ;
        RECT 40.845 4.855 41.145 5.145 ;
        RECT 40.845 4.510 41.105 4.855 ;
      LAYER Metal2 ;
        RECT 40.940 4.855 41.140 7.355 ;
    END
  END S6
  PIN S7
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 47.565 7.355 47.825 7.510 ;
        RECT 47.565 7.065 47.865 7.355 ;
        RECT 47.565 6.910 47.825 7.065 ;
        RECT 47.565 5.145 47.825 5.490 ;
        RECT 47.565 4.855 47.865 5.145 ;
        RECT 47.565 4.510 47.825 4.855 ;
      LAYER Metal2 ;
        RECT 47.660 4.855 47.860 7.355 ;
    END
  END S7
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 52.665 2.670 52.925 3.650 ;
        RECT 52.650 1.850 53.760 2.070 ;
        RECT 52.665 0.650 52.925 1.250 ;
      LAYER Metal2 ;
        RECT 52.695 2.060 52.895 3.305 ;
        RECT 52.650 1.860 52.940 2.060 ;
        RECT 52.695 0.805 52.895 1.860 ;
    END
  END CO
  PIN KB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 2.270 53.760 2.490 ;
    END
  END KB
  PIN KSB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.670 53.760 5.890 ;
    END
  END KSB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 1.035 4.300 1.295 5.490 ;
        RECT 3.585 4.300 3.845 5.490 ;
        RECT 4.605 4.300 4.865 5.490 ;
        RECT 7.755 4.300 8.015 5.490 ;
        RECT 10.305 4.300 10.565 5.490 ;
        RECT 11.325 4.300 11.585 5.490 ;
        RECT 14.475 4.300 14.735 5.490 ;
        RECT 17.025 4.300 17.285 5.490 ;
        RECT 18.045 4.300 18.305 5.490 ;
        RECT 21.195 4.300 21.455 5.490 ;
        RECT 23.745 4.300 24.005 5.490 ;
        RECT 24.765 4.300 25.025 5.490 ;
        RECT 27.915 4.300 28.175 5.490 ;
        RECT 30.465 4.300 30.725 5.490 ;
        RECT 31.485 4.300 31.745 5.490 ;
        RECT 34.635 4.300 34.895 5.490 ;
        RECT 37.185 4.300 37.445 5.490 ;
        RECT 38.205 4.300 38.465 5.490 ;
        RECT 41.355 4.300 41.615 5.490 ;
        RECT 43.905 4.300 44.165 5.490 ;
        RECT 44.925 4.300 45.185 5.490 ;
        RECT 48.075 4.300 48.335 5.490 ;
        RECT 50.625 4.300 50.885 5.490 ;
        RECT 51.645 4.300 51.905 5.490 ;
        RECT 0.000 3.860 53.760 4.300 ;
        RECT 2.055 2.670 2.315 3.860 ;
        RECT 4.095 2.670 4.355 3.860 ;
        RECT 5.115 2.670 5.375 3.860 ;
        RECT 8.775 2.670 9.035 3.860 ;
        RECT 10.815 2.670 11.075 3.860 ;
        RECT 11.835 2.670 12.095 3.860 ;
        RECT 15.495 2.670 15.755 3.860 ;
        RECT 17.535 2.670 17.795 3.860 ;
        RECT 18.555 2.670 18.815 3.860 ;
        RECT 22.215 2.670 22.475 3.860 ;
        RECT 24.255 2.670 24.515 3.860 ;
        RECT 25.275 2.670 25.535 3.860 ;
        RECT 28.935 2.670 29.195 3.860 ;
        RECT 30.975 2.670 31.235 3.860 ;
        RECT 31.995 2.670 32.255 3.860 ;
        RECT 35.655 2.670 35.915 3.860 ;
        RECT 37.695 2.670 37.955 3.860 ;
        RECT 38.715 2.670 38.975 3.860 ;
        RECT 42.375 2.670 42.635 3.860 ;
        RECT 44.415 2.670 44.675 3.860 ;
        RECT 45.435 2.670 45.695 3.860 ;
        RECT 49.095 2.670 49.355 3.860 ;
        RECT 51.135 2.670 51.395 3.860 ;
        RECT 52.155 2.670 52.415 3.860 ;
      LAYER Metal2 ;
        RECT 6.380 0.000 6.580 8.160 ;
        RECT 13.100 0.000 13.300 8.160 ;
        RECT 19.820 0.000 20.020 8.160 ;
        RECT 26.540 0.000 26.740 8.160 ;
        RECT 33.260 0.000 33.460 8.160 ;
        RECT 39.980 0.000 40.180 8.160 ;
        RECT 46.700 0.000 46.900 8.160 ;
        RECT 53.420 0.000 53.620 8.160 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.720 53.760 8.160 ;
        RECT 1.035 6.910 1.295 7.720 ;
        RECT 1.545 7.350 1.805 7.720 ;
        RECT 3.585 7.350 3.845 7.720 ;
        RECT 4.605 7.350 4.865 7.720 ;
        RECT 7.755 6.910 8.015 7.720 ;
        RECT 8.265 7.350 8.525 7.720 ;
        RECT 10.305 7.350 10.565 7.720 ;
        RECT 11.325 7.350 11.585 7.720 ;
        RECT 14.475 6.910 14.735 7.720 ;
        RECT 14.985 7.350 15.245 7.720 ;
        RECT 17.025 7.350 17.285 7.720 ;
        RECT 18.045 7.350 18.305 7.720 ;
        RECT 21.195 6.910 21.455 7.720 ;
        RECT 21.705 7.350 21.965 7.720 ;
        RECT 23.745 7.350 24.005 7.720 ;
        RECT 24.765 7.350 25.025 7.720 ;
        RECT 27.915 6.910 28.175 7.720 ;
        RECT 28.425 7.350 28.685 7.720 ;
        RECT 30.465 7.350 30.725 7.720 ;
        RECT 31.485 7.350 31.745 7.720 ;
        RECT 34.635 6.910 34.895 7.720 ;
        RECT 35.145 7.350 35.405 7.720 ;
        RECT 37.185 7.350 37.445 7.720 ;
        RECT 38.205 7.350 38.465 7.720 ;
        RECT 41.355 6.910 41.615 7.720 ;
        RECT 41.865 7.350 42.125 7.720 ;
        RECT 43.905 7.350 44.165 7.720 ;
        RECT 44.925 7.350 45.185 7.720 ;
        RECT 48.075 6.910 48.335 7.720 ;
        RECT 48.585 7.350 48.845 7.720 ;
        RECT 50.625 7.350 50.885 7.720 ;
        RECT 51.645 7.350 51.905 7.720 ;
        RECT 0.525 0.440 0.785 0.810 ;
        RECT 2.055 0.440 2.315 0.810 ;
        RECT 4.095 0.440 4.355 0.810 ;
        RECT 5.115 0.440 5.375 1.250 ;
        RECT 7.245 0.440 7.505 0.810 ;
        RECT 8.775 0.440 9.035 0.810 ;
        RECT 10.815 0.440 11.075 0.810 ;
        RECT 11.835 0.440 12.095 1.250 ;
        RECT 13.965 0.440 14.225 0.810 ;
        RECT 15.495 0.440 15.755 0.810 ;
        RECT 17.535 0.440 17.795 0.810 ;
        RECT 18.555 0.440 18.815 1.250 ;
        RECT 20.685 0.440 20.945 0.810 ;
        RECT 22.215 0.440 22.475 0.810 ;
        RECT 24.255 0.440 24.515 0.810 ;
        RECT 25.275 0.440 25.535 1.250 ;
        RECT 27.405 0.440 27.665 0.810 ;
        RECT 28.935 0.440 29.195 0.810 ;
        RECT 30.975 0.440 31.235 0.810 ;
        RECT 31.995 0.440 32.255 1.250 ;
        RECT 34.125 0.440 34.385 0.810 ;
        RECT 35.655 0.440 35.915 0.810 ;
        RECT 37.695 0.440 37.955 0.810 ;
        RECT 38.715 0.440 38.975 1.250 ;
        RECT 40.845 0.440 41.105 0.810 ;
        RECT 42.375 0.440 42.635 0.810 ;
        RECT 44.415 0.440 44.675 0.810 ;
        RECT 45.435 0.440 45.695 1.250 ;
        RECT 47.565 0.440 47.825 0.810 ;
        RECT 49.095 0.440 49.355 0.810 ;
        RECT 51.135 0.440 51.395 0.810 ;
        RECT 52.155 0.440 52.415 1.250 ;
        RECT 0.000 0.000 53.760 0.440 ;
      LAYER Metal2 ;
        RECT 0.140 0.000 0.340 8.160 ;
        RECT 6.860 0.000 7.060 8.160 ;
        RECT 13.580 0.000 13.780 8.160 ;
        RECT 20.300 0.000 20.500 8.160 ;
        RECT 27.020 0.000 27.220 8.160 ;
        RECT 33.740 0.000 33.940 8.160 ;
        RECT 40.460 0.000 40.660 8.160 ;
        RECT 47.180 0.000 47.380 8.160 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 2.055 7.160 2.315 7.540 ;
        RECT 2.565 7.160 2.825 7.540 ;
        RECT 3.075 7.160 3.335 7.540 ;
        RECT 4.095 7.160 4.355 7.540 ;
        RECT 5.115 7.160 5.375 7.540 ;
        RECT 5.625 7.160 5.885 7.540 ;
        RECT 8.775 7.160 9.035 7.540 ;
        RECT 9.285 7.160 9.545 7.540 ;
        RECT 9.795 7.160 10.055 7.540 ;
        RECT 10.815 7.160 11.075 7.540 ;
        RECT 11.835 7.160 12.095 7.540 ;
        RECT 12.345 7.160 12.605 7.540 ;
        RECT 15.495 7.160 15.755 7.540 ;
        RECT 16.005 7.160 16.265 7.540 ;
        RECT 16.515 7.160 16.775 7.540 ;
        RECT 17.535 7.160 17.795 7.540 ;
        RECT 18.555 7.160 18.815 7.540 ;
        RECT 19.065 7.160 19.325 7.540 ;
        RECT 22.215 7.160 22.475 7.540 ;
        RECT 22.725 7.160 22.985 7.540 ;
        RECT 23.235 7.160 23.495 7.540 ;
        RECT 24.255 7.160 24.515 7.540 ;
        RECT 25.275 7.160 25.535 7.540 ;
        RECT 25.785 7.160 26.045 7.540 ;
        RECT 28.935 7.160 29.195 7.540 ;
        RECT 29.445 7.160 29.705 7.540 ;
        RECT 29.955 7.160 30.215 7.540 ;
        RECT 30.975 7.160 31.235 7.540 ;
        RECT 31.995 7.160 32.255 7.540 ;
        RECT 32.505 7.160 32.765 7.540 ;
        RECT 35.655 7.160 35.915 7.540 ;
        RECT 36.165 7.160 36.425 7.540 ;
        RECT 36.675 7.160 36.935 7.540 ;
        RECT 37.695 7.160 37.955 7.540 ;
        RECT 38.715 7.160 38.975 7.540 ;
        RECT 39.225 7.160 39.485 7.540 ;
        RECT 42.375 7.160 42.635 7.540 ;
        RECT 42.885 7.160 43.145 7.540 ;
        RECT 43.395 7.160 43.655 7.540 ;
        RECT 44.415 7.160 44.675 7.540 ;
        RECT 45.435 7.160 45.695 7.540 ;
        RECT 45.945 7.160 46.205 7.540 ;
        RECT 49.095 7.160 49.355 7.540 ;
        RECT 49.605 7.160 49.865 7.540 ;
        RECT 50.115 7.160 50.375 7.540 ;
        RECT 51.135 7.160 51.395 7.540 ;
        RECT 52.155 7.160 52.415 7.540 ;
        RECT 52.665 7.160 52.925 7.540 ;
        RECT 0.780 6.510 1.345 6.730 ;
        RECT 7.500 6.510 8.065 6.730 ;
        RECT 14.220 6.510 14.785 6.730 ;
        RECT 20.940 6.510 21.505 6.730 ;
        RECT 27.660 6.510 28.225 6.730 ;
        RECT 34.380 6.510 34.945 6.730 ;
        RECT 41.100 6.510 41.665 6.730 ;
        RECT 47.820 6.510 48.385 6.730 ;
        RECT 9.540 6.090 11.840 6.310 ;
        RECT 16.260 6.090 18.560 6.310 ;
        RECT 22.980 6.090 25.280 6.310 ;
        RECT 29.700 6.090 32.000 6.310 ;
        RECT 36.420 6.090 38.720 6.310 ;
        RECT 43.140 6.090 45.440 6.310 ;
        RECT 49.860 6.090 52.160 6.310 ;
        RECT 2.055 4.510 2.315 5.490 ;
        RECT 2.565 4.510 2.825 5.490 ;
        RECT 3.075 4.510 3.335 5.490 ;
        RECT 4.095 4.510 4.355 5.490 ;
        RECT 5.115 4.510 5.375 5.490 ;
        RECT 5.625 4.510 5.885 5.490 ;
        RECT 8.775 4.510 9.035 5.490 ;
        RECT 9.285 4.510 9.545 5.490 ;
        RECT 9.795 4.510 10.055 5.490 ;
        RECT 10.815 4.510 11.075 5.490 ;
        RECT 11.835 4.510 12.095 5.490 ;
        RECT 12.345 4.510 12.605 5.490 ;
        RECT 15.495 4.510 15.755 5.490 ;
        RECT 16.005 4.510 16.265 5.490 ;
        RECT 16.515 4.510 16.775 5.490 ;
        RECT 17.535 4.510 17.795 5.490 ;
        RECT 18.555 4.510 18.815 5.490 ;
        RECT 19.065 4.510 19.325 5.490 ;
        RECT 22.215 4.510 22.475 5.490 ;
        RECT 22.725 4.510 22.985 5.490 ;
        RECT 23.235 4.510 23.495 5.490 ;
        RECT 24.255 4.510 24.515 5.490 ;
        RECT 25.275 4.510 25.535 5.490 ;
        RECT 25.785 4.510 26.045 5.490 ;
        RECT 28.935 4.510 29.195 5.490 ;
        RECT 29.445 4.510 29.705 5.490 ;
        RECT 29.955 4.510 30.215 5.490 ;
        RECT 30.975 4.510 31.235 5.490 ;
        RECT 31.995 4.510 32.255 5.490 ;
        RECT 32.505 4.510 32.765 5.490 ;
        RECT 35.655 4.510 35.915 5.490 ;
        RECT 36.165 4.510 36.425 5.490 ;
        RECT 36.675 4.510 36.935 5.490 ;
        RECT 37.695 4.510 37.955 5.490 ;
        RECT 38.715 4.510 38.975 5.490 ;
        RECT 39.225 4.510 39.485 5.490 ;
        RECT 42.375 4.510 42.635 5.490 ;
        RECT 42.885 4.510 43.145 5.490 ;
        RECT 43.395 4.510 43.655 5.490 ;
        RECT 44.415 4.510 44.675 5.490 ;
        RECT 45.435 4.510 45.695 5.490 ;
        RECT 45.945 4.510 46.205 5.490 ;
        RECT 49.095 4.510 49.355 5.490 ;
        RECT 49.605 4.510 49.865 5.490 ;
        RECT 50.115 4.510 50.375 5.490 ;
        RECT 51.135 4.510 51.395 5.490 ;
        RECT 52.155 4.510 52.415 5.490 ;
        RECT 52.665 4.510 52.925 5.490 ;
        RECT 1.035 2.670 1.295 3.650 ;
        RECT 1.545 2.670 1.805 3.650 ;
        RECT 2.565 2.670 2.825 3.650 ;
        RECT 3.075 2.670 3.335 3.650 ;
        RECT 3.585 2.670 3.845 3.650 ;
        RECT 4.605 2.670 4.865 3.650 ;
        RECT 5.625 2.670 5.885 3.650 ;
        RECT 7.755 2.670 8.015 3.650 ;
        RECT 8.265 2.670 8.525 3.650 ;
        RECT 9.285 2.670 9.545 3.650 ;
        RECT 9.795 2.670 10.055 3.650 ;
        RECT 10.305 2.670 10.565 3.650 ;
        RECT 11.325 2.670 11.585 3.650 ;
        RECT 12.345 2.670 12.605 3.650 ;
        RECT 14.475 2.670 14.735 3.650 ;
        RECT 14.985 2.670 15.245 3.650 ;
        RECT 16.005 2.670 16.265 3.650 ;
        RECT 16.515 2.670 16.775 3.650 ;
        RECT 17.025 2.670 17.285 3.650 ;
        RECT 18.045 2.670 18.305 3.650 ;
        RECT 19.065 2.670 19.325 3.650 ;
        RECT 21.195 2.670 21.455 3.650 ;
        RECT 21.705 2.670 21.965 3.650 ;
        RECT 22.725 2.670 22.985 3.650 ;
        RECT 23.235 2.670 23.495 3.650 ;
        RECT 23.745 2.670 24.005 3.650 ;
        RECT 24.765 2.670 25.025 3.650 ;
        RECT 25.785 2.670 26.045 3.650 ;
        RECT 27.915 2.670 28.175 3.650 ;
        RECT 28.425 2.670 28.685 3.650 ;
        RECT 29.445 2.670 29.705 3.650 ;
        RECT 29.955 2.670 30.215 3.650 ;
        RECT 30.465 2.670 30.725 3.650 ;
        RECT 31.485 2.670 31.745 3.650 ;
        RECT 32.505 2.670 32.765 3.650 ;
        RECT 34.635 2.670 34.895 3.650 ;
        RECT 35.145 2.670 35.405 3.650 ;
        RECT 36.165 2.670 36.425 3.650 ;
        RECT 36.675 2.670 36.935 3.650 ;
        RECT 37.185 2.670 37.445 3.650 ;
        RECT 38.205 2.670 38.465 3.650 ;
        RECT 39.225 2.670 39.485 3.650 ;
        RECT 41.355 2.670 41.615 3.650 ;
        RECT 41.865 2.670 42.125 3.650 ;
        RECT 42.885 2.670 43.145 3.650 ;
        RECT 43.395 2.670 43.655 3.650 ;
        RECT 43.905 2.670 44.165 3.650 ;
        RECT 44.925 2.670 45.185 3.650 ;
        RECT 45.945 2.670 46.205 3.650 ;
        RECT 48.075 2.670 48.335 3.650 ;
        RECT 48.585 2.670 48.845 3.650 ;
        RECT 49.605 2.670 49.865 3.650 ;
        RECT 50.115 2.670 50.375 3.650 ;
        RECT 50.625 2.670 50.885 3.650 ;
        RECT 51.645 2.670 51.905 3.650 ;
        RECT 5.610 1.850 9.800 2.070 ;
        RECT 12.330 1.850 16.520 2.070 ;
        RECT 19.050 1.850 23.240 2.070 ;
        RECT 25.770 1.850 29.960 2.070 ;
        RECT 32.490 1.850 36.680 2.070 ;
        RECT 39.210 1.850 43.400 2.070 ;
        RECT 45.930 1.850 50.120 2.070 ;
        RECT 5.105 1.430 5.630 1.650 ;
        RECT 11.825 1.430 12.350 1.650 ;
        RECT 18.545 1.430 19.070 1.650 ;
        RECT 25.265 1.430 25.790 1.650 ;
        RECT 31.985 1.430 32.510 1.650 ;
        RECT 38.705 1.430 39.230 1.650 ;
        RECT 45.425 1.430 45.950 1.650 ;
        RECT 52.145 1.430 52.670 1.650 ;
        RECT 1.035 0.620 1.295 1.000 ;
        RECT 1.545 0.620 1.805 1.000 ;
        RECT 2.565 0.620 2.825 1.000 ;
        RECT 3.075 0.620 3.335 1.000 ;
        RECT 3.585 0.620 3.845 1.000 ;
        RECT 5.625 0.650 5.885 1.250 ;
        RECT 7.755 0.620 8.015 1.000 ;
        RECT 8.265 0.620 8.525 1.000 ;
        RECT 9.285 0.620 9.545 1.000 ;
        RECT 9.795 0.620 10.055 1.000 ;
        RECT 10.305 0.620 10.565 1.000 ;
        RECT 12.345 0.650 12.605 1.250 ;
        RECT 14.475 0.620 14.735 1.000 ;
        RECT 14.985 0.620 15.245 1.000 ;
        RECT 16.005 0.620 16.265 1.000 ;
        RECT 16.515 0.620 16.775 1.000 ;
        RECT 17.025 0.620 17.285 1.000 ;
        RECT 19.065 0.650 19.325 1.250 ;
        RECT 21.195 0.620 21.455 1.000 ;
        RECT 21.705 0.620 21.965 1.000 ;
        RECT 22.725 0.620 22.985 1.000 ;
        RECT 23.235 0.620 23.495 1.000 ;
        RECT 23.745 0.620 24.005 1.000 ;
        RECT 25.785 0.650 26.045 1.250 ;
        RECT 27.915 0.620 28.175 1.000 ;
        RECT 28.425 0.620 28.685 1.000 ;
        RECT 29.445 0.620 29.705 1.000 ;
        RECT 29.955 0.620 30.215 1.000 ;
        RECT 30.465 0.620 30.725 1.000 ;
        RECT 32.505 0.650 32.765 1.250 ;
        RECT 34.635 0.620 34.895 1.000 ;
        RECT 35.145 0.620 35.405 1.000 ;
        RECT 36.165 0.620 36.425 1.000 ;
        RECT 36.675 0.620 36.935 1.000 ;
        RECT 37.185 0.620 37.445 1.000 ;
        RECT 39.225 0.650 39.485 1.250 ;
        RECT 41.355 0.620 41.615 1.000 ;
        RECT 41.865 0.620 42.125 1.000 ;
        RECT 42.885 0.620 43.145 1.000 ;
        RECT 43.395 0.620 43.655 1.000 ;
        RECT 43.905 0.620 44.165 1.000 ;
        RECT 45.945 0.650 46.205 1.250 ;
        RECT 48.075 0.620 48.335 1.000 ;
        RECT 48.585 0.620 48.845 1.000 ;
        RECT 49.605 0.620 49.865 1.000 ;
        RECT 50.115 0.620 50.375 1.000 ;
        RECT 50.625 0.620 50.885 1.000 ;
      LAYER Metal2 ;
        RECT 1.055 6.520 1.345 6.720 ;
        RECT 1.100 5.445 1.300 6.520 ;
        RECT 2.085 5.445 2.285 7.535 ;
        RECT 4.125 7.490 4.325 7.535 ;
        RECT 5.145 7.490 5.345 7.535 ;
        RECT 4.125 7.290 5.345 7.490 ;
        RECT 4.125 7.245 4.325 7.290 ;
        RECT 5.145 7.245 5.345 7.290 ;
        RECT 5.655 5.445 5.855 7.535 ;
        RECT 7.775 6.520 8.065 6.720 ;
        RECT 1.100 5.245 5.855 5.445 ;
        RECT 7.820 5.445 8.020 6.520 ;
        RECT 8.805 5.445 9.005 7.535 ;
        RECT 10.845 7.490 11.045 7.535 ;
        RECT 11.865 7.490 12.065 7.535 ;
        RECT 10.845 7.290 12.065 7.490 ;
        RECT 10.845 7.245 11.045 7.290 ;
        RECT 11.865 7.245 12.065 7.290 ;
        RECT 12.375 5.445 12.575 7.535 ;
        RECT 14.495 6.520 14.785 6.720 ;
        RECT 7.820 5.245 12.575 5.445 ;
        RECT 14.540 5.445 14.740 6.520 ;
        RECT 15.525 5.445 15.725 7.535 ;
        RECT 17.565 7.490 17.765 7.535 ;
        RECT 18.585 7.490 18.785 7.535 ;
        RECT 17.565 7.290 18.785 7.490 ;
        RECT 17.565 7.245 17.765 7.290 ;
        RECT 18.585 7.245 18.785 7.290 ;
        RECT 19.095 5.445 19.295 7.535 ;
        RECT 21.215 6.520 21.505 6.720 ;
        RECT 14.540 5.245 19.295 5.445 ;
        RECT 21.260 5.445 21.460 6.520 ;
        RECT 22.245 5.445 22.445 7.535 ;
        RECT 24.285 7.490 24.485 7.535 ;
        RECT 25.305 7.490 25.505 7.535 ;
        RECT 24.285 7.290 25.505 7.490 ;
        RECT 24.285 7.245 24.485 7.290 ;
        RECT 25.305 7.245 25.505 7.290 ;
        RECT 25.815 5.445 26.015 7.535 ;
        RECT 27.935 6.520 28.225 6.720 ;
        RECT 21.260 5.245 26.015 5.445 ;
        RECT 27.980 5.445 28.180 6.520 ;
        RECT 28.965 5.445 29.165 7.535 ;
        RECT 31.005 7.490 31.205 7.535 ;
        RECT 32.025 7.490 32.225 7.535 ;
        RECT 31.005 7.290 32.225 7.490 ;
        RECT 31.005 7.245 31.205 7.290 ;
        RECT 32.025 7.245 32.225 7.290 ;
        RECT 32.535 5.445 32.735 7.535 ;
        RECT 34.655 6.520 34.945 6.720 ;
        RECT 27.980 5.245 32.735 5.445 ;
        RECT 34.700 5.445 34.900 6.520 ;
        RECT 35.685 5.445 35.885 7.535 ;
        RECT 37.725 7.490 37.925 7.535 ;
        RECT 38.745 7.490 38.945 7.535 ;
        RECT 37.725 7.290 38.945 7.490 ;
        RECT 37.725 7.245 37.925 7.290 ;
        RECT 38.745 7.245 38.945 7.290 ;
        RECT 39.255 5.445 39.455 7.535 ;
        RECT 41.375 6.520 41.665 6.720 ;
        RECT 34.700 5.245 39.455 5.445 ;
        RECT 41.420 5.445 41.620 6.520 ;
        RECT 42.405 5.445 42.605 7.535 ;
        RECT 44.445 7.490 44.645 7.535 ;
        RECT 45.465 7.490 45.665 7.535 ;
        RECT 44.445 7.290 45.665 7.490 ;
        RECT 44.445 7.245 44.645 7.290 ;
        RECT 45.465 7.245 45.665 7.290 ;
        RECT 45.975 5.445 46.175 7.535 ;
        RECT 48.095 6.520 48.385 6.720 ;
        RECT 41.420 5.245 46.175 5.445 ;
        RECT 48.140 5.445 48.340 6.520 ;
        RECT 49.125 5.445 49.325 7.535 ;
        RECT 51.165 7.490 51.365 7.535 ;
        RECT 52.185 7.490 52.385 7.535 ;
        RECT 51.165 7.290 52.385 7.490 ;
        RECT 51.165 7.245 51.365 7.290 ;
        RECT 52.185 7.245 52.385 7.290 ;
        RECT 52.695 5.445 52.895 7.535 ;
        RECT 48.140 5.245 52.895 5.445 ;
        RECT 2.085 5.200 2.285 5.245 ;
        RECT 5.655 5.200 5.855 5.245 ;
        RECT 8.805 5.200 9.005 5.245 ;
        RECT 12.375 5.200 12.575 5.245 ;
        RECT 15.525 5.200 15.725 5.245 ;
        RECT 19.095 5.200 19.295 5.245 ;
        RECT 22.245 5.200 22.445 5.245 ;
        RECT 25.815 5.200 26.015 5.245 ;
        RECT 28.965 5.200 29.165 5.245 ;
        RECT 32.535 5.200 32.735 5.245 ;
        RECT 35.685 5.200 35.885 5.245 ;
        RECT 39.255 5.200 39.455 5.245 ;
        RECT 42.405 5.200 42.605 5.245 ;
        RECT 45.975 5.200 46.175 5.245 ;
        RECT 49.125 5.200 49.325 5.245 ;
        RECT 52.695 5.200 52.895 5.245 ;
        RECT 4.125 4.755 4.325 4.800 ;
        RECT 5.145 4.755 5.345 4.800 ;
        RECT 4.125 4.555 5.345 4.755 ;
        RECT 4.125 4.510 4.325 4.555 ;
        RECT 5.145 4.510 5.345 4.555 ;
        RECT 10.845 4.755 11.045 4.800 ;
        RECT 11.865 4.755 12.065 4.800 ;
        RECT 10.845 4.555 12.065 4.755 ;
        RECT 10.845 4.510 11.045 4.555 ;
        RECT 11.865 4.510 12.065 4.555 ;
        RECT 17.565 4.755 17.765 4.800 ;
        RECT 18.585 4.755 18.785 4.800 ;
        RECT 17.565 4.555 18.785 4.755 ;
        RECT 17.565 4.510 17.765 4.555 ;
        RECT 18.585 4.510 18.785 4.555 ;
        RECT 24.285 4.755 24.485 4.800 ;
        RECT 25.305 4.755 25.505 4.800 ;
        RECT 24.285 4.555 25.505 4.755 ;
        RECT 24.285 4.510 24.485 4.555 ;
        RECT 25.305 4.510 25.505 4.555 ;
        RECT 31.005 4.755 31.205 4.800 ;
        RECT 32.025 4.755 32.225 4.800 ;
        RECT 31.005 4.555 32.225 4.755 ;
        RECT 31.005 4.510 31.205 4.555 ;
        RECT 32.025 4.510 32.225 4.555 ;
        RECT 37.725 4.755 37.925 4.800 ;
        RECT 38.745 4.755 38.945 4.800 ;
        RECT 37.725 4.555 38.945 4.755 ;
        RECT 37.725 4.510 37.925 4.555 ;
        RECT 38.745 4.510 38.945 4.555 ;
        RECT 44.445 4.755 44.645 4.800 ;
        RECT 45.465 4.755 45.665 4.800 ;
        RECT 44.445 4.555 45.665 4.755 ;
        RECT 44.445 4.510 44.645 4.555 ;
        RECT 45.465 4.510 45.665 4.555 ;
        RECT 51.165 4.755 51.365 4.800 ;
        RECT 52.185 4.755 52.385 4.800 ;
        RECT 51.165 4.555 52.385 4.755 ;
        RECT 51.165 4.510 51.365 4.555 ;
        RECT 52.185 4.510 52.385 4.555 ;
        RECT 1.575 3.605 1.775 3.650 ;
        RECT 2.595 3.605 2.795 3.650 ;
        RECT 4.635 3.605 4.835 3.650 ;
        RECT 1.575 3.405 4.835 3.605 ;
        RECT 1.575 3.360 1.775 3.405 ;
        RECT 2.595 3.360 2.795 3.405 ;
        RECT 4.635 3.360 4.835 3.405 ;
        RECT 8.295 3.605 8.495 3.650 ;
        RECT 9.315 3.605 9.515 3.650 ;
        RECT 11.355 3.605 11.555 3.650 ;
        RECT 8.295 3.405 11.555 3.605 ;
        RECT 8.295 3.360 8.495 3.405 ;
        RECT 9.315 3.360 9.515 3.405 ;
        RECT 11.355 3.360 11.555 3.405 ;
        RECT 15.015 3.605 15.215 3.650 ;
        RECT 16.035 3.605 16.235 3.650 ;
        RECT 18.075 3.605 18.275 3.650 ;
        RECT 15.015 3.405 18.275 3.605 ;
        RECT 15.015 3.360 15.215 3.405 ;
        RECT 16.035 3.360 16.235 3.405 ;
        RECT 18.075 3.360 18.275 3.405 ;
        RECT 21.735 3.605 21.935 3.650 ;
        RECT 22.755 3.605 22.955 3.650 ;
        RECT 24.795 3.605 24.995 3.650 ;
        RECT 21.735 3.405 24.995 3.605 ;
        RECT 21.735 3.360 21.935 3.405 ;
        RECT 22.755 3.360 22.955 3.405 ;
        RECT 24.795 3.360 24.995 3.405 ;
        RECT 28.455 3.605 28.655 3.650 ;
        RECT 29.475 3.605 29.675 3.650 ;
        RECT 31.515 3.605 31.715 3.650 ;
        RECT 28.455 3.405 31.715 3.605 ;
        RECT 28.455 3.360 28.655 3.405 ;
        RECT 29.475 3.360 29.675 3.405 ;
        RECT 31.515 3.360 31.715 3.405 ;
        RECT 35.175 3.605 35.375 3.650 ;
        RECT 36.195 3.605 36.395 3.650 ;
        RECT 38.235 3.605 38.435 3.650 ;
        RECT 35.175 3.405 38.435 3.605 ;
        RECT 35.175 3.360 35.375 3.405 ;
        RECT 36.195 3.360 36.395 3.405 ;
        RECT 38.235 3.360 38.435 3.405 ;
        RECT 41.895 3.605 42.095 3.650 ;
        RECT 42.915 3.605 43.115 3.650 ;
        RECT 44.955 3.605 45.155 3.650 ;
        RECT 41.895 3.405 45.155 3.605 ;
        RECT 41.895 3.360 42.095 3.405 ;
        RECT 42.915 3.360 43.115 3.405 ;
        RECT 44.955 3.360 45.155 3.405 ;
        RECT 48.615 3.605 48.815 3.650 ;
        RECT 49.635 3.605 49.835 3.650 ;
        RECT 51.675 3.605 51.875 3.650 ;
        RECT 48.615 3.405 51.875 3.605 ;
        RECT 48.615 3.360 48.815 3.405 ;
        RECT 49.635 3.360 49.835 3.405 ;
        RECT 51.675 3.360 51.875 3.405 ;
        RECT 1.065 2.915 1.265 2.960 ;
        RECT 3.105 2.915 3.305 2.960 ;
        RECT 1.065 2.715 5.350 2.915 ;
        RECT 1.065 0.625 1.265 2.715 ;
        RECT 1.575 0.870 1.775 0.915 ;
        RECT 2.595 0.870 2.795 0.915 ;
        RECT 1.575 0.670 2.795 0.870 ;
        RECT 1.575 0.625 1.775 0.670 ;
        RECT 2.595 0.625 2.795 0.670 ;
        RECT 3.105 0.625 3.305 2.715 ;
        RECT 5.150 1.640 5.350 2.715 ;
        RECT 5.655 2.060 5.855 3.305 ;
        RECT 7.785 2.915 7.985 2.960 ;
        RECT 9.825 2.915 10.025 2.960 ;
        RECT 7.785 2.715 12.070 2.915 ;
        RECT 5.610 1.860 5.900 2.060 ;
        RECT 5.105 1.440 5.395 1.640 ;
        RECT 5.655 0.805 5.855 1.860 ;
        RECT 7.785 0.625 7.985 2.715 ;
        RECT 8.295 0.870 8.495 0.915 ;
        RECT 9.315 0.870 9.515 0.915 ;
        RECT 8.295 0.670 9.515 0.870 ;
        RECT 8.295 0.625 8.495 0.670 ;
        RECT 9.315 0.625 9.515 0.670 ;
        RECT 9.825 0.625 10.025 2.715 ;
        RECT 11.870 1.640 12.070 2.715 ;
        RECT 12.375 2.060 12.575 3.305 ;
        RECT 14.505 2.915 14.705 2.960 ;
        RECT 16.545 2.915 16.745 2.960 ;
        RECT 14.505 2.715 18.790 2.915 ;
        RECT 12.330 1.860 12.620 2.060 ;
        RECT 11.825 1.440 12.115 1.640 ;
        RECT 12.375 0.805 12.575 1.860 ;
        RECT 14.505 0.625 14.705 2.715 ;
        RECT 15.015 0.870 15.215 0.915 ;
        RECT 16.035 0.870 16.235 0.915 ;
        RECT 15.015 0.670 16.235 0.870 ;
        RECT 15.015 0.625 15.215 0.670 ;
        RECT 16.035 0.625 16.235 0.670 ;
        RECT 16.545 0.625 16.745 2.715 ;
        RECT 18.590 1.640 18.790 2.715 ;
        RECT 19.095 2.060 19.295 3.305 ;
        RECT 21.225 2.915 21.425 2.960 ;
        RECT 23.265 2.915 23.465 2.960 ;
        RECT 21.225 2.715 25.510 2.915 ;
        RECT 19.050 1.860 19.340 2.060 ;
        RECT 18.545 1.440 18.835 1.640 ;
        RECT 19.095 0.805 19.295 1.860 ;
        RECT 21.225 0.625 21.425 2.715 ;
        RECT 21.735 0.870 21.935 0.915 ;
        RECT 22.755 0.870 22.955 0.915 ;
        RECT 21.735 0.670 22.955 0.870 ;
        RECT 21.735 0.625 21.935 0.670 ;
        RECT 22.755 0.625 22.955 0.670 ;
        RECT 23.265 0.625 23.465 2.715 ;
        RECT 25.310 1.640 25.510 2.715 ;
        RECT 25.815 2.060 26.015 3.305 ;
        RECT 27.945 2.915 28.145 2.960 ;
        RECT 29.985 2.915 30.185 2.960 ;
        RECT 27.945 2.715 32.230 2.915 ;
        RECT 25.770 1.860 26.060 2.060 ;
        RECT 25.265 1.440 25.555 1.640 ;
        RECT 25.815 0.805 26.015 1.860 ;
        RECT 27.945 0.625 28.145 2.715 ;
        RECT 28.455 0.870 28.655 0.915 ;
        RECT 29.475 0.870 29.675 0.915 ;
        RECT 28.455 0.670 29.675 0.870 ;
        RECT 28.455 0.625 28.655 0.670 ;
        RECT 29.475 0.625 29.675 0.670 ;
        RECT 29.985 0.625 30.185 2.715 ;
        RECT 32.030 1.640 32.230 2.715 ;
        RECT 32.535 2.060 32.735 3.305 ;
        RECT 34.665 2.915 34.865 2.960 ;
        RECT 36.705 2.915 36.905 2.960 ;
        RECT 34.665 2.715 38.950 2.915 ;
        RECT 32.490 1.860 32.780 2.060 ;
        RECT 31.985 1.440 32.275 1.640 ;
        RECT 32.535 0.805 32.735 1.860 ;
        RECT 34.665 0.625 34.865 2.715 ;
        RECT 35.175 0.870 35.375 0.915 ;
        RECT 36.195 0.870 36.395 0.915 ;
        RECT 35.175 0.670 36.395 0.870 ;
        RECT 35.175 0.625 35.375 0.670 ;
        RECT 36.195 0.625 36.395 0.670 ;
        RECT 36.705 0.625 36.905 2.715 ;
        RECT 38.750 1.640 38.950 2.715 ;
        RECT 39.255 2.060 39.455 3.305 ;
        RECT 41.385 2.915 41.585 2.960 ;
        RECT 43.425 2.915 43.625 2.960 ;
        RECT 41.385 2.715 45.670 2.915 ;
        RECT 39.210 1.860 39.500 2.060 ;
        RECT 38.705 1.440 38.995 1.640 ;
        RECT 39.255 0.805 39.455 1.860 ;
        RECT 41.385 0.625 41.585 2.715 ;
        RECT 41.895 0.870 42.095 0.915 ;
        RECT 42.915 0.870 43.115 0.915 ;
        RECT 41.895 0.670 43.115 0.870 ;
        RECT 41.895 0.625 42.095 0.670 ;
        RECT 42.915 0.625 43.115 0.670 ;
        RECT 43.425 0.625 43.625 2.715 ;
        RECT 45.470 1.640 45.670 2.715 ;
        RECT 45.975 2.060 46.175 3.305 ;
        RECT 48.105 2.915 48.305 2.960 ;
        RECT 50.145 2.915 50.345 2.960 ;
        RECT 48.105 2.715 52.390 2.915 ;
        RECT 45.930 1.860 46.220 2.060 ;
        RECT 45.425 1.440 45.715 1.640 ;
        RECT 45.975 0.805 46.175 1.860 ;
        RECT 48.105 0.625 48.305 2.715 ;
        RECT 48.615 0.870 48.815 0.915 ;
        RECT 49.635 0.870 49.835 0.915 ;
        RECT 48.615 0.670 49.835 0.870 ;
        RECT 48.615 0.625 48.815 0.670 ;
        RECT 49.635 0.625 49.835 0.670 ;
        RECT 50.145 0.625 50.345 2.715 ;
        RECT 52.190 1.640 52.390 2.715 ;
        RECT 52.145 1.440 52.435 1.640 ;
  END
END icc_add8_dmlb
END LIBRARY
