# Written by layout/lef_magic.tcl from the layout of icc_add8_dmla and layout/template.tcl.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO icc_add8_dmla
  CLASS BLOCK ;
  FOREIGN icc_add8_dmla ;
  ORIGIN 0.000 0.000 ;
  SIZE 49.920 BY 8.160 ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.820 5.250 3.590 5.470 ;
        RECT 1.290 1.430 3.590 1.650 ;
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
        RECT 9.060 5.250 9.830 5.470 ;
        RECT 7.530 1.430 9.830 1.650 ;
      LAYER Metal2 ;
        RECT 7.820 1.640 8.020 2.060 ;
        RECT 7.775 1.440 8.065 1.640 ;
        RECT 7.820 1.340 8.020 1.440 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 15.300 5.250 16.070 5.470 ;
        RECT 13.770 1.430 16.070 1.650 ;
      LAYER Metal2 ;
        RECT 14.060 1.640 14.260 2.060 ;
        RECT 14.015 1.440 14.305 1.640 ;
        RECT 14.060 1.340 14.260 1.440 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 21.540 5.250 22.310 5.470 ;
        RECT 20.010 1.430 22.310 1.650 ;
      LAYER Metal2 ;
        RECT 20.300 1.640 20.500 2.060 ;
        RECT 20.255 1.440 20.545 1.640 ;
        RECT 20.300 1.340 20.500 1.440 ;
    END
  END A3
  PIN A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 27.780 5.250 28.550 5.470 ;
        RECT 26.250 1.430 28.550 1.650 ;
      LAYER Metal2 ;
        RECT 26.540 1.640 26.740 2.060 ;
        RECT 26.495 1.440 26.785 1.640 ;
        RECT 26.540 1.340 26.740 1.440 ;
    END
  END A4
  PIN A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 34.020 5.250 34.790 5.470 ;
        RECT 32.490 1.430 34.790 1.650 ;
      LAYER Metal2 ;
        RECT 32.780 1.640 32.980 2.060 ;
        RECT 32.735 1.440 33.025 1.640 ;
        RECT 32.780 1.340 32.980 1.440 ;
    END
  END A5
  PIN A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 40.260 5.250 41.030 5.470 ;
        RECT 38.730 1.430 41.030 1.650 ;
      LAYER Metal2 ;
        RECT 39.020 1.640 39.220 2.060 ;
        RECT 38.975 1.440 39.265 1.640 ;
        RECT 39.020 1.340 39.220 1.440 ;
    END
  END A6
  PIN A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 46.500 5.250 47.270 5.470 ;
        RECT 44.970 1.430 47.270 1.650 ;
      LAYER Metal2 ;
        RECT 45.260 1.640 45.460 2.060 ;
        RECT 45.215 1.440 45.505 1.640 ;
        RECT 45.260 1.340 45.460 1.440 ;
    END
  END A7
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.800 2.690 4.100 2.910 ;
      LAYER Metal2 ;
        RECT 3.500 2.900 3.700 2.945 ;
        RECT 3.455 2.700 3.745 2.900 ;
        RECT 3.500 2.225 3.700 2.700 ;
    END
  END B0
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.040 2.690 10.340 2.910 ;
      LAYER Metal2 ;
        RECT 9.740 2.900 9.940 2.945 ;
        RECT 9.695 2.700 9.985 2.900 ;
        RECT 9.740 2.225 9.940 2.700 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 14.280 2.690 16.580 2.910 ;
      LAYER Metal2 ;
        RECT 15.980 2.900 16.180 2.945 ;
        RECT 15.935 2.700 16.225 2.900 ;
        RECT 15.980 2.225 16.180 2.700 ;
    END
  END B2
  PIN B3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 20.520 2.690 22.820 2.910 ;
      LAYER Metal2 ;
        RECT 22.220 2.900 22.420 2.945 ;
        RECT 22.175 2.700 22.465 2.900 ;
        RECT 22.220 2.225 22.420 2.700 ;
    END
  END B3
  PIN B4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 26.760 2.690 29.060 2.910 ;
      LAYER Metal2 ;
        RECT 28.460 2.900 28.660 2.945 ;
        RECT 28.415 2.700 28.705 2.900 ;
        RECT 28.460 2.225 28.660 2.700 ;
    END
  END B4
  PIN B5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 33.000 2.690 35.300 2.910 ;
      LAYER Metal2 ;
        RECT 34.700 2.900 34.900 2.945 ;
        RECT 34.655 2.700 34.945 2.900 ;
        RECT 34.700 2.225 34.900 2.700 ;
    END
  END B5
  PIN B6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 39.240 2.690 41.540 2.910 ;
      LAYER Metal2 ;
        RECT 40.940 2.900 41.140 2.945 ;
        RECT 40.895 2.700 41.185 2.900 ;
        RECT 40.940 2.225 41.140 2.700 ;
    END
  END B6
  PIN B7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 45.480 2.690 47.780 2.910 ;
      LAYER Metal2 ;
        RECT 47.180 2.900 47.380 2.945 ;
        RECT 47.135 2.700 47.425 2.900 ;
        RECT 47.180 2.225 47.380 2.700 ;
    END
  END B7
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.310 6.090 4.610 6.310 ;
        RECT 0.000 1.850 2.570 2.070 ;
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
        RECT 6.765 7.355 7.025 7.510 ;
        RECT 6.765 7.065 7.065 7.355 ;
        RECT 6.765 6.910 7.025 7.065 ;
        RECT 6.765 5.145 7.025 5.490 ;
        RECT 6.765 4.855 7.065 5.145 ;
        RECT 6.765 4.510 7.025 4.855 ;
      LAYER Metal2 ;
        RECT 6.860 4.855 7.060 7.355 ;
    END
  END S1
  PIN S2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 13.005 7.355 13.265 7.510 ;
        RECT 13.005 7.065 13.305 7.355 ;
        RECT 13.005 6.910 13.265 7.065 ;
        RECT 13.005 5.145 13.265 5.490 ;
        RECT 13.005 4.855 13.305 5.145 ;
        RECT 13.005 4.510 13.265 4.855 ;
      LAYER Metal2 ;
        RECT 13.100 4.855 13.300 7.355 ;
    END
  END S2
  PIN S3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 19.245 7.355 19.505 7.510 ;
        RECT 19.245 7.065 19.545 7.355 ;
        RECT 19.245 6.910 19.505 7.065 ;
        RECT 19.245 5.145 19.505 5.490 ;
        RECT 19.245 4.855 19.545 5.145 ;
        RECT 19.245 4.510 19.505 4.855 ;
      LAYER Metal2 ;
        RECT 19.340 4.855 19.540 7.355 ;
    END
  END S3
  PIN S4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 25.485 7.355 25.745 7.510 ;
        RECT 25.485 7.065 25.785 7.355 ;
        RECT 25.485 6.910 25.745 7.065 ;
        RECT 25.485 5.145 25.745 5.490 ;
        RECT 25.485 4.855 25.785 5.145 ;
        RECT 25.485 4.510 25.745 4.855 ;
      LAYER Metal2 ;
        RECT 25.580 4.855 25.780 7.355 ;
    END
  END S4
  PIN S5
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 31.725 7.355 31.985 7.510 ;
        RECT 31.725 7.065 32.025 7.355 ;
        RECT 31.725 6.910 31.985 7.065 ;
        RECT 31.725 5.145 31.985 5.490 ;
        RECT 31.725 4.855 32.025 5.145 ;
        RECT 31.725 4.510 31.985 4.855 ;
      LAYER Metal2 ;
        RECT 31.820 4.855 32.020 7.355 ;
    END
  END S5
  PIN S6
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 37.965 7.355 38.225 7.510 ;
        RECT 37.965 7.065 38.265 7.355 ;
        RECT 37.965 6.910 38.225 7.065 ;
        RECT 37.965 5.145 38.225 5.490 ;
        RECT 37.965 4.855 38.265 5.145 ;
        RECT 37.965 4.510 38.225 4.855 ;
      LAYER Metal2 ;
        RECT 38.060 4.855 38.260 7.355 ;
    END
  END S6
  PIN S7
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 44.205 7.355 44.465 7.510 ;
        RECT 44.205 7.065 44.505 7.355 ;
        RECT 44.205 6.910 44.465 7.065 ;
        RECT 44.205 5.145 44.465 5.490 ;
        RECT 44.205 4.855 44.505 5.145 ;
        RECT 44.205 4.510 44.465 4.855 ;
      LAYER Metal2 ;
        RECT 44.300 4.855 44.500 7.355 ;
    END
  END S7
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 48.795 2.670 49.055 3.650 ;
        RECT 48.780 1.850 49.920 2.070 ;
        RECT 48.795 0.650 49.055 1.250 ;
      LAYER Metal2 ;
        RECT 48.825 2.060 49.025 3.305 ;
        RECT 48.780 1.860 49.070 2.060 ;
        RECT 48.825 0.805 49.025 1.860 ;
    END
  END CO
  PIN KA
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 2.270 49.920 2.490 ;
    END
  END KA
  PIN KSA
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.670 49.920 5.890 ;
    END
  END KSA
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 1.035 4.300 1.295 5.490 ;
        RECT 3.075 4.300 3.335 4.850 ;
        RECT 4.095 4.300 4.355 4.850 ;
        RECT 5.625 4.300 5.885 4.850 ;
        RECT 7.275 4.300 7.535 5.490 ;
        RECT 9.315 4.300 9.575 4.850 ;
        RECT 10.335 4.300 10.595 4.850 ;
        RECT 11.865 4.300 12.125 4.850 ;
        RECT 13.515 4.300 13.775 5.490 ;
        RECT 15.555 4.300 15.815 4.850 ;
        RECT 16.575 4.300 16.835 4.850 ;
        RECT 18.105 4.300 18.365 4.850 ;
        RECT 19.755 4.300 20.015 5.490 ;
        RECT 21.795 4.300 22.055 4.850 ;
        RECT 22.815 4.300 23.075 4.850 ;
        RECT 24.345 4.300 24.605 4.850 ;
        RECT 25.995 4.300 26.255 5.490 ;
        RECT 28.035 4.300 28.295 4.850 ;
        RECT 29.055 4.300 29.315 4.850 ;
        RECT 30.585 4.300 30.845 4.850 ;
        RECT 32.235 4.300 32.495 5.490 ;
        RECT 34.275 4.300 34.535 4.850 ;
        RECT 35.295 4.300 35.555 4.850 ;
        RECT 36.825 4.300 37.085 4.850 ;
        RECT 38.475 4.300 38.735 5.490 ;
        RECT 40.515 4.300 40.775 4.850 ;
        RECT 41.535 4.300 41.795 4.850 ;
        RECT 43.065 4.300 43.325 4.850 ;
        RECT 44.715 4.300 44.975 5.490 ;
        RECT 46.755 4.300 47.015 4.850 ;
        RECT 47.775 4.300 48.035 4.850 ;
        RECT 49.305 4.300 49.565 4.850 ;
        RECT 0.000 3.860 49.920 4.300 ;
        RECT 1.545 3.490 1.805 3.860 ;
        RECT 3.075 3.490 3.335 3.860 ;
        RECT 4.605 2.670 4.865 3.860 ;
        RECT 7.785 3.490 8.045 3.860 ;
        RECT 9.315 3.490 9.575 3.860 ;
        RECT 10.845 2.670 11.105 3.860 ;
        RECT 14.025 3.490 14.285 3.860 ;
        RECT 15.555 3.490 15.815 3.860 ;
        RECT 17.085 2.670 17.345 3.860 ;
        RECT 20.265 3.490 20.525 3.860 ;
        RECT 21.795 3.490 22.055 3.860 ;
        RECT 23.325 2.670 23.585 3.860 ;
        RECT 26.505 3.490 26.765 3.860 ;
        RECT 28.035 3.490 28.295 3.860 ;
        RECT 29.565 2.670 29.825 3.860 ;
        RECT 32.745 3.490 33.005 3.860 ;
        RECT 34.275 3.490 34.535 3.860 ;
        RECT 35.805 2.670 36.065 3.860 ;
        RECT 38.985 3.490 39.245 3.860 ;
        RECT 40.515 3.490 40.775 3.860 ;
        RECT 42.045 2.670 42.305 3.860 ;
        RECT 45.225 3.490 45.485 3.860 ;
        RECT 46.755 3.490 47.015 3.860 ;
        RECT 48.285 2.670 48.545 3.860 ;
      LAYER Metal2 ;
        RECT 5.900 0.000 6.100 8.160 ;
        RECT 12.140 0.000 12.340 8.160 ;
        RECT 18.380 0.000 18.580 8.160 ;
        RECT 24.620 0.000 24.820 8.160 ;
        RECT 30.860 0.000 31.060 8.160 ;
        RECT 37.100 0.000 37.300 8.160 ;
        RECT 43.340 0.000 43.540 8.160 ;
        RECT 49.580 0.000 49.780 8.160 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.720 49.920 8.160 ;
        RECT 1.035 6.910 1.295 7.720 ;
        RECT 3.075 6.910 3.335 7.720 ;
        RECT 4.095 6.910 4.355 7.720 ;
        RECT 7.275 6.910 7.535 7.720 ;
        RECT 9.315 6.910 9.575 7.720 ;
        RECT 10.335 6.910 10.595 7.720 ;
        RECT 13.515 6.910 13.775 7.720 ;
        RECT 15.555 6.910 15.815 7.720 ;
        RECT 16.575 6.910 16.835 7.720 ;
        RECT 19.755 6.910 20.015 7.720 ;
        RECT 21.795 6.910 22.055 7.720 ;
        RECT 22.815 6.910 23.075 7.720 ;
        RECT 25.995 6.910 26.255 7.720 ;
        RECT 28.035 6.910 28.295 7.720 ;
        RECT 29.055 6.910 29.315 7.720 ;
        RECT 32.235 6.910 32.495 7.720 ;
        RECT 34.275 6.910 34.535 7.720 ;
        RECT 35.295 6.910 35.555 7.720 ;
        RECT 38.475 6.910 38.735 7.720 ;
        RECT 40.515 6.910 40.775 7.720 ;
        RECT 41.535 6.910 41.795 7.720 ;
        RECT 44.715 6.910 44.975 7.720 ;
        RECT 46.755 6.910 47.015 7.720 ;
        RECT 47.775 6.910 48.035 7.720 ;
        RECT 1.545 0.440 1.805 1.250 ;
        RECT 3.075 0.440 3.335 1.250 ;
        RECT 4.605 0.440 4.865 1.250 ;
        RECT 7.785 0.440 8.045 1.250 ;
        RECT 9.315 0.440 9.575 1.250 ;
        RECT 10.845 0.440 11.105 1.250 ;
        RECT 14.025 0.440 14.285 1.250 ;
        RECT 15.555 0.440 15.815 1.250 ;
        RECT 17.085 0.440 17.345 1.250 ;
        RECT 20.265 0.440 20.525 1.250 ;
        RECT 21.795 0.440 22.055 1.250 ;
        RECT 23.325 0.440 23.585 1.250 ;
        RECT 26.505 0.440 26.765 1.250 ;
        RECT 28.035 0.440 28.295 1.250 ;
        RECT 29.565 0.440 29.825 1.250 ;
        RECT 32.745 0.440 33.005 1.250 ;
        RECT 34.275 0.440 34.535 1.250 ;
        RECT 35.805 0.440 36.065 1.250 ;
        RECT 38.985 0.440 39.245 1.250 ;
        RECT 40.515 0.440 40.775 1.250 ;
        RECT 42.045 0.440 42.305 1.250 ;
        RECT 45.225 0.440 45.485 1.250 ;
        RECT 46.755 0.440 47.015 1.250 ;
        RECT 48.285 0.440 48.545 1.250 ;
        RECT 0.000 0.000 49.920 0.440 ;
      LAYER Metal2 ;
        RECT 0.140 0.000 0.340 8.160 ;
        RECT 6.380 0.000 6.580 8.160 ;
        RECT 12.620 0.000 12.820 8.160 ;
        RECT 18.860 0.000 19.060 8.160 ;
        RECT 25.100 0.000 25.300 8.160 ;
        RECT 31.340 0.000 31.540 8.160 ;
        RECT 37.580 0.000 37.780 8.160 ;
        RECT 43.820 0.000 44.020 8.160 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.545 6.910 1.805 7.510 ;
        RECT 2.055 6.910 2.315 7.510 ;
        RECT 2.565 6.910 2.825 7.510 ;
        RECT 3.585 6.910 3.845 7.510 ;
        RECT 4.605 6.910 4.865 7.510 ;
        RECT 5.115 6.910 5.375 7.510 ;
        RECT 7.785 6.910 8.045 7.510 ;
        RECT 8.295 6.910 8.555 7.510 ;
        RECT 8.805 6.910 9.065 7.510 ;
        RECT 9.825 6.910 10.085 7.510 ;
        RECT 10.845 6.910 11.105 7.510 ;
        RECT 11.355 6.910 11.615 7.510 ;
        RECT 14.025 6.910 14.285 7.510 ;
        RECT 14.535 6.910 14.795 7.510 ;
        RECT 15.045 6.910 15.305 7.510 ;
        RECT 16.065 6.910 16.325 7.510 ;
        RECT 17.085 6.910 17.345 7.510 ;
        RECT 17.595 6.910 17.855 7.510 ;
        RECT 20.265 6.910 20.525 7.510 ;
        RECT 20.775 6.910 21.035 7.510 ;
        RECT 21.285 6.910 21.545 7.510 ;
        RECT 22.305 6.910 22.565 7.510 ;
        RECT 23.325 6.910 23.585 7.510 ;
        RECT 23.835 6.910 24.095 7.510 ;
        RECT 26.505 6.910 26.765 7.510 ;
        RECT 27.015 6.910 27.275 7.510 ;
        RECT 27.525 6.910 27.785 7.510 ;
        RECT 28.545 6.910 28.805 7.510 ;
        RECT 29.565 6.910 29.825 7.510 ;
        RECT 30.075 6.910 30.335 7.510 ;
        RECT 32.745 6.910 33.005 7.510 ;
        RECT 33.255 6.910 33.515 7.510 ;
        RECT 33.765 6.910 34.025 7.510 ;
        RECT 34.785 6.910 35.045 7.510 ;
        RECT 35.805 6.910 36.065 7.510 ;
        RECT 36.315 6.910 36.575 7.510 ;
        RECT 38.985 6.910 39.245 7.510 ;
        RECT 39.495 6.910 39.755 7.510 ;
        RECT 40.005 6.910 40.265 7.510 ;
        RECT 41.025 6.910 41.285 7.510 ;
        RECT 42.045 6.910 42.305 7.510 ;
        RECT 42.555 6.910 42.815 7.510 ;
        RECT 45.225 6.910 45.485 7.510 ;
        RECT 45.735 6.910 45.995 7.510 ;
        RECT 46.245 6.910 46.505 7.510 ;
        RECT 47.265 6.910 47.525 7.510 ;
        RECT 48.285 6.910 48.545 7.510 ;
        RECT 48.795 6.910 49.055 7.510 ;
        RECT 0.780 6.510 5.390 6.730 ;
        RECT 7.020 6.510 11.630 6.730 ;
        RECT 13.260 6.510 17.870 6.730 ;
        RECT 19.500 6.510 24.110 6.730 ;
        RECT 25.740 6.510 30.350 6.730 ;
        RECT 31.980 6.510 36.590 6.730 ;
        RECT 38.220 6.510 42.830 6.730 ;
        RECT 44.460 6.510 49.070 6.730 ;
        RECT 8.550 6.090 10.850 6.310 ;
        RECT 14.790 6.090 17.090 6.310 ;
        RECT 21.030 6.090 23.330 6.310 ;
        RECT 27.270 6.090 29.570 6.310 ;
        RECT 33.510 6.090 35.810 6.310 ;
        RECT 39.750 6.090 42.050 6.310 ;
        RECT 45.990 6.090 48.290 6.310 ;
        RECT 1.545 4.560 1.805 4.940 ;
        RECT 2.055 4.560 2.315 4.940 ;
        RECT 2.565 4.560 2.825 4.940 ;
        RECT 3.585 4.560 3.845 4.940 ;
        RECT 4.605 4.560 4.865 4.940 ;
        RECT 5.115 4.560 5.375 4.940 ;
        RECT 7.785 4.560 8.045 4.940 ;
        RECT 8.295 4.560 8.555 4.940 ;
        RECT 8.805 4.560 9.065 4.940 ;
        RECT 9.825 4.560 10.085 4.940 ;
        RECT 10.845 4.560 11.105 4.940 ;
        RECT 11.355 4.560 11.615 4.940 ;
        RECT 14.025 4.560 14.285 4.940 ;
        RECT 14.535 4.560 14.795 4.940 ;
        RECT 15.045 4.560 15.305 4.940 ;
        RECT 16.065 4.560 16.325 4.940 ;
        RECT 17.085 4.560 17.345 4.940 ;
        RECT 17.595 4.560 17.855 4.940 ;
        RECT 20.265 4.560 20.525 4.940 ;
        RECT 20.775 4.560 21.035 4.940 ;
        RECT 21.285 4.560 21.545 4.940 ;
        RECT 22.305 4.560 22.565 4.940 ;
        RECT 23.325 4.560 23.585 4.940 ;
        RECT 23.835 4.560 24.095 4.940 ;
        RECT 26.505 4.560 26.765 4.940 ;
        RECT 27.015 4.560 27.275 4.940 ;
        RECT 27.525 4.560 27.785 4.940 ;
        RECT 28.545 4.560 28.805 4.940 ;
        RECT 29.565 4.560 29.825 4.940 ;
        RECT 30.075 4.560 30.335 4.940 ;
        RECT 32.745 4.560 33.005 4.940 ;
        RECT 33.255 4.560 33.515 4.940 ;
        RECT 33.765 4.560 34.025 4.940 ;
        RECT 34.785 4.560 35.045 4.940 ;
        RECT 35.805 4.560 36.065 4.940 ;
        RECT 36.315 4.560 36.575 4.940 ;
        RECT 38.985 4.560 39.245 4.940 ;
        RECT 39.495 4.560 39.755 4.940 ;
        RECT 40.005 4.560 40.265 4.940 ;
        RECT 41.025 4.560 41.285 4.940 ;
        RECT 42.045 4.560 42.305 4.940 ;
        RECT 42.555 4.560 42.815 4.940 ;
        RECT 45.225 4.560 45.485 4.940 ;
        RECT 45.735 4.560 45.995 4.940 ;
        RECT 46.245 4.560 46.505 4.940 ;
        RECT 47.265 4.560 47.525 4.940 ;
        RECT 48.285 4.560 48.545 4.940 ;
        RECT 48.795 4.560 49.055 4.940 ;
        RECT 1.035 3.300 1.295 3.680 ;
        RECT 2.055 3.300 2.315 3.680 ;
        RECT 2.565 3.300 2.825 3.680 ;
        RECT 3.585 3.300 3.845 3.680 ;
        RECT 4.095 3.300 4.355 3.680 ;
        RECT 5.115 2.670 5.375 3.650 ;
        RECT 7.275 3.300 7.535 3.680 ;
        RECT 8.295 3.300 8.555 3.680 ;
        RECT 8.805 3.300 9.065 3.680 ;
        RECT 9.825 3.300 10.085 3.680 ;
        RECT 10.335 3.300 10.595 3.680 ;
        RECT 11.355 2.670 11.615 3.650 ;
        RECT 13.515 3.300 13.775 3.680 ;
        RECT 14.535 3.300 14.795 3.680 ;
        RECT 15.045 3.300 15.305 3.680 ;
        RECT 16.065 3.300 16.325 3.680 ;
        RECT 16.575 3.300 16.835 3.680 ;
        RECT 17.595 2.670 17.855 3.650 ;
        RECT 19.755 3.300 20.015 3.680 ;
        RECT 20.775 3.300 21.035 3.680 ;
        RECT 21.285 3.300 21.545 3.680 ;
        RECT 22.305 3.300 22.565 3.680 ;
        RECT 22.815 3.300 23.075 3.680 ;
        RECT 23.835 2.670 24.095 3.650 ;
        RECT 25.995 3.300 26.255 3.680 ;
        RECT 27.015 3.300 27.275 3.680 ;
        RECT 27.525 3.300 27.785 3.680 ;
        RECT 28.545 3.300 28.805 3.680 ;
        RECT 29.055 3.300 29.315 3.680 ;
        RECT 30.075 2.670 30.335 3.650 ;
        RECT 32.235 3.300 32.495 3.680 ;
        RECT 33.255 3.300 33.515 3.680 ;
        RECT 33.765 3.300 34.025 3.680 ;
        RECT 34.785 3.300 35.045 3.680 ;
        RECT 35.295 3.300 35.555 3.680 ;
        RECT 36.315 2.670 36.575 3.650 ;
        RECT 38.475 3.300 38.735 3.680 ;
        RECT 39.495 3.300 39.755 3.680 ;
        RECT 40.005 3.300 40.265 3.680 ;
        RECT 41.025 3.300 41.285 3.680 ;
        RECT 41.535 3.300 41.795 3.680 ;
        RECT 42.555 2.670 42.815 3.650 ;
        RECT 44.715 3.300 44.975 3.680 ;
        RECT 45.735 3.300 45.995 3.680 ;
        RECT 46.245 3.300 46.505 3.680 ;
        RECT 47.265 3.300 47.525 3.680 ;
        RECT 47.775 3.300 48.035 3.680 ;
        RECT 5.100 1.850 8.810 2.070 ;
        RECT 11.340 1.850 15.050 2.070 ;
        RECT 17.580 1.850 21.290 2.070 ;
        RECT 23.820 1.850 27.530 2.070 ;
        RECT 30.060 1.850 33.770 2.070 ;
        RECT 36.300 1.850 40.010 2.070 ;
        RECT 42.540 1.850 46.250 2.070 ;
        RECT 4.080 1.430 5.120 1.650 ;
        RECT 10.320 1.430 11.360 1.650 ;
        RECT 16.560 1.430 17.600 1.650 ;
        RECT 22.800 1.430 23.840 1.650 ;
        RECT 29.040 1.430 30.080 1.650 ;
        RECT 35.280 1.430 36.320 1.650 ;
        RECT 41.520 1.430 42.560 1.650 ;
        RECT 47.760 1.430 48.800 1.650 ;
        RECT 1.035 0.650 1.295 1.250 ;
        RECT 2.055 0.650 2.315 1.250 ;
        RECT 2.565 0.650 2.825 1.250 ;
        RECT 3.585 0.650 3.845 1.250 ;
        RECT 4.095 0.650 4.355 1.250 ;
        RECT 5.115 0.650 5.375 1.250 ;
        RECT 7.275 0.650 7.535 1.250 ;
        RECT 8.295 0.650 8.555 1.250 ;
        RECT 8.805 0.650 9.065 1.250 ;
        RECT 9.825 0.650 10.085 1.250 ;
        RECT 10.335 0.650 10.595 1.250 ;
        RECT 11.355 0.650 11.615 1.250 ;
        RECT 13.515 0.650 13.775 1.250 ;
        RECT 14.535 0.650 14.795 1.250 ;
        RECT 15.045 0.650 15.305 1.250 ;
        RECT 16.065 0.650 16.325 1.250 ;
        RECT 16.575 0.650 16.835 1.250 ;
        RECT 17.595 0.650 17.855 1.250 ;
        RECT 19.755 0.650 20.015 1.250 ;
        RECT 20.775 0.650 21.035 1.250 ;
        RECT 21.285 0.650 21.545 1.250 ;
        RECT 22.305 0.650 22.565 1.250 ;
        RECT 22.815 0.650 23.075 1.250 ;
        RECT 23.835 0.650 24.095 1.250 ;
        RECT 25.995 0.650 26.255 1.250 ;
        RECT 27.015 0.650 27.275 1.250 ;
        RECT 27.525 0.650 27.785 1.250 ;
        RECT 28.545 0.650 28.805 1.250 ;
        RECT 29.055 0.650 29.315 1.250 ;
        RECT 30.075 0.650 30.335 1.250 ;
        RECT 32.235 0.650 32.495 1.250 ;
        RECT 33.255 0.650 33.515 1.250 ;
        RECT 33.765 0.650 34.025 1.250 ;
        RECT 34.785 0.650 35.045 1.250 ;
        RECT 35.295 0.650 35.555 1.250 ;
        RECT 36.315 0.650 36.575 1.250 ;
        RECT 38.475 0.650 38.735 1.250 ;
        RECT 39.495 0.650 39.755 1.250 ;
        RECT 40.005 0.650 40.265 1.250 ;
        RECT 41.025 0.650 41.285 1.250 ;
        RECT 41.535 0.650 41.795 1.250 ;
        RECT 42.555 0.650 42.815 1.250 ;
        RECT 44.715 0.650 44.975 1.250 ;
        RECT 45.735 0.650 45.995 1.250 ;
        RECT 46.245 0.650 46.505 1.250 ;
        RECT 47.265 0.650 47.525 1.250 ;
        RECT 47.775 0.650 48.035 1.250 ;
      LAYER Metal2 ;
        RECT 1.575 6.720 1.775 7.355 ;
        RECT 3.615 7.310 3.815 7.355 ;
        RECT 4.635 7.310 4.835 7.355 ;
        RECT 3.615 7.110 4.835 7.310 ;
        RECT 3.615 7.065 3.815 7.110 ;
        RECT 4.635 7.065 4.835 7.110 ;
        RECT 5.145 6.720 5.345 7.355 ;
        RECT 7.815 6.720 8.015 7.355 ;
        RECT 9.855 7.310 10.055 7.355 ;
        RECT 10.875 7.310 11.075 7.355 ;
        RECT 9.855 7.110 11.075 7.310 ;
        RECT 9.855 7.065 10.055 7.110 ;
        RECT 10.875 7.065 11.075 7.110 ;
        RECT 11.385 6.720 11.585 7.355 ;
        RECT 14.055 6.720 14.255 7.355 ;
        RECT 16.095 7.310 16.295 7.355 ;
        RECT 17.115 7.310 17.315 7.355 ;
        RECT 16.095 7.110 17.315 7.310 ;
        RECT 16.095 7.065 16.295 7.110 ;
        RECT 17.115 7.065 17.315 7.110 ;
        RECT 17.625 6.720 17.825 7.355 ;
        RECT 20.295 6.720 20.495 7.355 ;
        RECT 22.335 7.310 22.535 7.355 ;
        RECT 23.355 7.310 23.555 7.355 ;
        RECT 22.335 7.110 23.555 7.310 ;
        RECT 22.335 7.065 22.535 7.110 ;
        RECT 23.355 7.065 23.555 7.110 ;
        RECT 23.865 6.720 24.065 7.355 ;
        RECT 26.535 6.720 26.735 7.355 ;
        RECT 28.575 7.310 28.775 7.355 ;
        RECT 29.595 7.310 29.795 7.355 ;
        RECT 28.575 7.110 29.795 7.310 ;
        RECT 28.575 7.065 28.775 7.110 ;
        RECT 29.595 7.065 29.795 7.110 ;
        RECT 30.105 6.720 30.305 7.355 ;
        RECT 32.775 6.720 32.975 7.355 ;
        RECT 34.815 7.310 35.015 7.355 ;
        RECT 35.835 7.310 36.035 7.355 ;
        RECT 34.815 7.110 36.035 7.310 ;
        RECT 34.815 7.065 35.015 7.110 ;
        RECT 35.835 7.065 36.035 7.110 ;
        RECT 36.345 6.720 36.545 7.355 ;
        RECT 39.015 6.720 39.215 7.355 ;
        RECT 41.055 7.310 41.255 7.355 ;
        RECT 42.075 7.310 42.275 7.355 ;
        RECT 41.055 7.110 42.275 7.310 ;
        RECT 41.055 7.065 41.255 7.110 ;
        RECT 42.075 7.065 42.275 7.110 ;
        RECT 42.585 6.720 42.785 7.355 ;
        RECT 45.255 6.720 45.455 7.355 ;
        RECT 47.295 7.310 47.495 7.355 ;
        RECT 48.315 7.310 48.515 7.355 ;
        RECT 47.295 7.110 48.515 7.310 ;
        RECT 47.295 7.065 47.495 7.110 ;
        RECT 48.315 7.065 48.515 7.110 ;
        RECT 48.825 6.720 49.025 7.355 ;
        RECT 1.530 6.520 1.820 6.720 ;
        RECT 5.100 6.520 5.390 6.720 ;
        RECT 7.770 6.520 8.060 6.720 ;
        RECT 11.340 6.520 11.630 6.720 ;
        RECT 14.010 6.520 14.300 6.720 ;
        RECT 17.580 6.520 17.870 6.720 ;
        RECT 20.250 6.520 20.540 6.720 ;
        RECT 23.820 6.520 24.110 6.720 ;
        RECT 26.490 6.520 26.780 6.720 ;
        RECT 30.060 6.520 30.350 6.720 ;
        RECT 32.730 6.520 33.020 6.720 ;
        RECT 36.300 6.520 36.590 6.720 ;
        RECT 38.970 6.520 39.260 6.720 ;
        RECT 42.540 6.520 42.830 6.720 ;
        RECT 45.210 6.520 45.500 6.720 ;
        RECT 48.780 6.520 49.070 6.720 ;
        RECT 1.575 4.625 1.775 6.520 ;
        RECT 3.615 4.870 3.815 4.915 ;
        RECT 4.635 4.870 4.835 4.915 ;
        RECT 3.615 4.670 4.835 4.870 ;
        RECT 3.615 4.625 3.815 4.670 ;
        RECT 4.635 4.625 4.835 4.670 ;
        RECT 5.145 4.625 5.345 6.520 ;
        RECT 7.815 4.625 8.015 6.520 ;
        RECT 9.855 4.870 10.055 4.915 ;
        RECT 10.875 4.870 11.075 4.915 ;
        RECT 9.855 4.670 11.075 4.870 ;
        RECT 9.855 4.625 10.055 4.670 ;
        RECT 10.875 4.625 11.075 4.670 ;
        RECT 11.385 4.625 11.585 6.520 ;
        RECT 14.055 4.625 14.255 6.520 ;
        RECT 16.095 4.870 16.295 4.915 ;
        RECT 17.115 4.870 17.315 4.915 ;
        RECT 16.095 4.670 17.315 4.870 ;
        RECT 16.095 4.625 16.295 4.670 ;
        RECT 17.115 4.625 17.315 4.670 ;
        RECT 17.625 4.625 17.825 6.520 ;
        RECT 20.295 4.625 20.495 6.520 ;
        RECT 22.335 4.870 22.535 4.915 ;
        RECT 23.355 4.870 23.555 4.915 ;
        RECT 22.335 4.670 23.555 4.870 ;
        RECT 22.335 4.625 22.535 4.670 ;
        RECT 23.355 4.625 23.555 4.670 ;
        RECT 23.865 4.625 24.065 6.520 ;
        RECT 26.535 4.625 26.735 6.520 ;
        RECT 28.575 4.870 28.775 4.915 ;
        RECT 29.595 4.870 29.795 4.915 ;
        RECT 28.575 4.670 29.795 4.870 ;
        RECT 28.575 4.625 28.775 4.670 ;
        RECT 29.595 4.625 29.795 4.670 ;
        RECT 30.105 4.625 30.305 6.520 ;
        RECT 32.775 4.625 32.975 6.520 ;
        RECT 34.815 4.870 35.015 4.915 ;
        RECT 35.835 4.870 36.035 4.915 ;
        RECT 34.815 4.670 36.035 4.870 ;
        RECT 34.815 4.625 35.015 4.670 ;
        RECT 35.835 4.625 36.035 4.670 ;
        RECT 36.345 4.625 36.545 6.520 ;
        RECT 39.015 4.625 39.215 6.520 ;
        RECT 41.055 4.870 41.255 4.915 ;
        RECT 42.075 4.870 42.275 4.915 ;
        RECT 41.055 4.670 42.275 4.870 ;
        RECT 41.055 4.625 41.255 4.670 ;
        RECT 42.075 4.625 42.275 4.670 ;
        RECT 42.585 4.625 42.785 6.520 ;
        RECT 45.255 4.625 45.455 6.520 ;
        RECT 47.295 4.870 47.495 4.915 ;
        RECT 48.315 4.870 48.515 4.915 ;
        RECT 47.295 4.670 48.515 4.870 ;
        RECT 47.295 4.625 47.495 4.670 ;
        RECT 48.315 4.625 48.515 4.670 ;
        RECT 48.825 4.625 49.025 6.520 ;
        RECT 1.065 3.630 1.265 3.675 ;
        RECT 2.085 3.630 2.285 3.675 ;
        RECT 1.065 3.430 2.285 3.630 ;
        RECT 1.065 3.385 1.265 3.430 ;
        RECT 2.085 3.385 2.285 3.430 ;
        RECT 2.595 3.630 2.795 3.675 ;
        RECT 4.125 3.630 4.325 3.675 ;
        RECT 2.595 3.430 4.325 3.630 ;
        RECT 2.595 3.385 2.795 3.430 ;
        RECT 4.125 1.640 4.325 3.430 ;
        RECT 7.305 3.630 7.505 3.675 ;
        RECT 8.325 3.630 8.525 3.675 ;
        RECT 7.305 3.430 8.525 3.630 ;
        RECT 7.305 3.385 7.505 3.430 ;
        RECT 8.325 3.385 8.525 3.430 ;
        RECT 8.835 3.630 9.035 3.675 ;
        RECT 10.365 3.630 10.565 3.675 ;
        RECT 8.835 3.430 10.565 3.630 ;
        RECT 8.835 3.385 9.035 3.430 ;
        RECT 5.145 2.060 5.345 3.305 ;
        RECT 5.100 1.860 5.390 2.060 ;
        RECT 4.080 1.440 4.370 1.640 ;
        RECT 1.065 1.050 1.265 1.095 ;
        RECT 2.085 1.050 2.285 1.095 ;
        RECT 1.065 0.850 2.285 1.050 ;
        RECT 1.065 0.805 1.265 0.850 ;
        RECT 2.085 0.805 2.285 0.850 ;
        RECT 2.595 1.050 2.795 1.095 ;
        RECT 4.125 1.050 4.325 1.440 ;
        RECT 2.595 0.850 4.325 1.050 ;
        RECT 2.595 0.805 2.795 0.850 ;
        RECT 4.125 0.805 4.325 0.850 ;
        RECT 5.145 0.805 5.345 1.860 ;
        RECT 10.365 1.640 10.565 3.430 ;
        RECT 13.545 3.630 13.745 3.675 ;
        RECT 14.565 3.630 14.765 3.675 ;
        RECT 13.545 3.430 14.765 3.630 ;
        RECT 13.545 3.385 13.745 3.430 ;
        RECT 14.565 3.385 14.765 3.430 ;
        RECT 15.075 3.630 15.275 3.675 ;
        RECT 16.605 3.630 16.805 3.675 ;
        RECT 15.075 3.430 16.805 3.630 ;
        RECT 15.075 3.385 15.275 3.430 ;
        RECT 11.385 2.060 11.585 3.305 ;
        RECT 11.340 1.860 11.630 2.060 ;
        RECT 10.320 1.440 10.610 1.640 ;
        RECT 7.305 1.050 7.505 1.095 ;
        RECT 8.325 1.050 8.525 1.095 ;
        RECT 7.305 0.850 8.525 1.050 ;
        RECT 7.305 0.805 7.505 0.850 ;
        RECT 8.325 0.805 8.525 0.850 ;
        RECT 8.835 1.050 9.035 1.095 ;
        RECT 10.365 1.050 10.565 1.440 ;
        RECT 8.835 0.850 10.565 1.050 ;
        RECT 8.835 0.805 9.035 0.850 ;
        RECT 10.365 0.805 10.565 0.850 ;
        RECT 11.385 0.805 11.585 1.860 ;
        RECT 16.605 1.640 16.805 3.430 ;
        RECT 19.785 3.630 19.985 3.675 ;
        RECT 20.805 3.630 21.005 3.675 ;
        RECT 19.785 3.430 21.005 3.630 ;
        RECT 19.785 3.385 19.985 3.430 ;
        RECT 20.805 3.385 21.005 3.430 ;
        RECT 21.315 3.630 21.515 3.675 ;
        RECT 22.845 3.630 23.045 3.675 ;
        RECT 21.315 3.430 23.045 3.630 ;
        RECT 21.315 3.385 21.515 3.430 ;
        RECT 17.625 2.060 17.825 3.305 ;
        RECT 17.580 1.860 17.870 2.060 ;
        RECT 16.560 1.440 16.850 1.640 ;
        RECT 13.545 1.050 13.745 1.095 ;
        RECT 14.565 1.050 14.765 1.095 ;
        RECT 13.545 0.850 14.765 1.050 ;
        RECT 13.545 0.805 13.745 0.850 ;
        RECT 14.565 0.805 14.765 0.850 ;
        RECT 15.075 1.050 15.275 1.095 ;
        RECT 16.605 1.050 16.805 1.440 ;
        RECT 15.075 0.850 16.805 1.050 ;
        RECT 15.075 0.805 15.275 0.850 ;
        RECT 16.605 0.805 16.805 0.850 ;
        RECT 17.625 0.805 17.825 1.860 ;
        RECT 22.845 1.640 23.045 3.430 ;
        RECT 26.025 3.630 26.225 3.675 ;
        RECT 27.045 3.630 27.245 3.675 ;
        RECT 26.025 3.430 27.245 3.630 ;
        RECT 26.025 3.385 26.225 3.430 ;
        RECT 27.045 3.385 27.245 3.430 ;
        RECT 27.555 3.630 27.755 3.675 ;
        RECT 29.085 3.630 29.285 3.675 ;
        RECT 27.555 3.430 29.285 3.630 ;
        RECT 27.555 3.385 27.755 3.430 ;
        RECT 23.865 2.060 24.065 3.305 ;
        RECT 23.820 1.860 24.110 2.060 ;
        RECT 22.800 1.440 23.090 1.640 ;
        RECT 19.785 1.050 19.985 1.095 ;
        RECT 20.805 1.050 21.005 1.095 ;
        RECT 19.785 0.850 21.005 1.050 ;
        RECT 19.785 0.805 19.985 0.850 ;
        RECT 20.805 0.805 21.005 0.850 ;
        RECT 21.315 1.050 21.515 1.095 ;
        RECT 22.845 1.050 23.045 1.440 ;
        RECT 21.315 0.850 23.045 1.050 ;
        RECT 21.315 0.805 21.515 0.850 ;
        RECT 22.845 0.805 23.045 0.850 ;
        RECT 23.865 0.805 24.065 1.860 ;
        RECT 29.085 1.640 29.285 3.430 ;
        RECT 32.265 3.630 32.465 3.675 ;
        RECT 33.285 3.630 33.485 3.675 ;
        RECT 32.265 3.430 33.485 3.630 ;
        RECT 32.265 3.385 32.465 3.430 ;
        RECT 33.285 3.385 33.485 3.430 ;
        RECT 33.795 3.630 33.995 3.675 ;
        RECT 35.325 3.630 35.525 3.675 ;
        RECT 33.795 3.430 35.525 3.630 ;
        RECT 33.795 3.385 33.995 3.430 ;
        RECT 30.105 2.060 30.305 3.305 ;
        RECT 30.060 1.860 30.350 2.060 ;
        RECT 29.040 1.440 29.330 1.640 ;
        RECT 26.025 1.050 26.225 1.095 ;
        RECT 27.045 1.050 27.245 1.095 ;
        RECT 26.025 0.850 27.245 1.050 ;
        RECT 26.025 0.805 26.225 0.850 ;
        RECT 27.045 0.805 27.245 0.850 ;
        RECT 27.555 1.050 27.755 1.095 ;
        RECT 29.085 1.050 29.285 1.440 ;
        RECT 27.555 0.850 29.285 1.050 ;
        RECT 27.555 0.805 27.755 0.850 ;
        RECT 29.085 0.805 29.285 0.850 ;
        RECT 30.105 0.805 30.305 1.860 ;
        RECT 35.325 1.640 35.525 3.430 ;
        RECT 38.505 3.630 38.705 3.675 ;
        RECT 39.525 3.630 39.725 3.675 ;
        RECT 38.505 3.430 39.725 3.630 ;
        RECT 38.505 3.385 38.705 3.430 ;
        RECT 39.525 3.385 39.725 3.430 ;
        RECT 40.035 3.630 40.235 3.675 ;
        RECT 41.565 3.630 41.765 3.675 ;
        RECT 40.035 3.430 41.765 3.630 ;
        RECT 40.035 3.385 40.235 3.430 ;
        RECT 36.345 2.060 36.545 3.305 ;
        RECT 36.300 1.860 36.590 2.060 ;
        RECT 35.280 1.440 35.570 1.640 ;
        RECT 32.265 1.050 32.465 1.095 ;
        RECT 33.285 1.050 33.485 1.095 ;
        RECT 32.265 0.850 33.485 1.050 ;
        RECT 32.265 0.805 32.465 0.850 ;
        RECT 33.285 0.805 33.485 0.850 ;
        RECT 33.795 1.050 33.995 1.095 ;
        RECT 35.325 1.050 35.525 1.440 ;
        RECT 33.795 0.850 35.525 1.050 ;
        RECT 33.795 0.805 33.995 0.850 ;
        RECT 35.325 0.805 35.525 0.850 ;
        RECT 36.345 0.805 36.545 1.860 ;
        RECT 41.565 1.640 41.765 3.430 ;
        RECT 44.745 3.630 44.945 3.675 ;
        RECT 45.765 3.630 45.965 3.675 ;
        RECT 44.745 3.430 45.965 3.630 ;
        RECT 44.745 3.385 44.945 3.430 ;
        RECT 45.765 3.385 45.965 3.430 ;
        RECT 46.275 3.630 46.475 3.675 ;
        RECT 47.805 3.630 48.005 3.675 ;
        RECT 46.275 3.430 48.005 3.630 ;
        RECT 46.275 3.385 46.475 3.430 ;
        RECT 42.585 2.060 42.785 3.305 ;
        RECT 42.540 1.860 42.830 2.060 ;
        RECT 41.520 1.440 41.810 1.640 ;
        RECT 38.505 1.050 38.705 1.095 ;
        RECT 39.525 1.050 39.725 1.095 ;
        RECT 38.505 0.850 39.725 1.050 ;
        RECT 38.505 0.805 38.705 0.850 ;
        RECT 39.525 0.805 39.725 0.850 ;
        RECT 40.035 1.050 40.235 1.095 ;
        RECT 41.565 1.050 41.765 1.440 ;
        RECT 40.035 0.850 41.765 1.050 ;
        RECT 40.035 0.805 40.235 0.850 ;
        RECT 41.565 0.805 41.765 0.850 ;
        RECT 42.585 0.805 42.785 1.860 ;
        RECT 47.805 1.640 48.005 3.430 ;
        RECT 47.760 1.440 48.050 1.640 ;
        RECT 44.745 1.050 44.945 1.095 ;
        RECT 45.765 1.050 45.965 1.095 ;
        RECT 44.745 0.850 45.965 1.050 ;
        RECT 44.745 0.805 44.945 0.850 ;
        RECT 45.765 0.805 45.965 0.850 ;
        RECT 46.275 1.050 46.475 1.095 ;
        RECT 47.805 1.050 48.005 1.440 ;
        RECT 46.275 0.850 48.005 1.050 ;
        RECT 46.275 0.805 46.475 0.850 ;
        RECT 47.805 0.805 48.005 0.850 ;
  END
END icc_add8_dmla
END LIBRARY
