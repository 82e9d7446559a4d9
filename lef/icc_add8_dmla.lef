# Written by layout/lef_magic.tcl from the layout of icc_add8_dmla and layout/template.tcl.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO icc_add8_dmla
  CLASS BLOCK ;
  FOREIGN icc_add8_dmla ;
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
        RECT 1.290 2.690 4.100 2.910 ;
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
        RECT 8.010 2.690 10.820 2.910 ;
      LAYER Metal2 ;
        RECT 10.220 2.900 10.420 2.945 ;
        RECT 10.175 2.700 10.465 2.900 ;
        RECT 10.220 2.225 10.420 2.700 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 14.730 2.690 17.540 2.910 ;
      LAYER Metal2 ;
        RECT 16.940 2.900 17.140 2.945 ;
        RECT 16.895 2.700 17.185 2.900 ;
        RECT 16.940 2.225 17.140 2.700 ;
    END
  END B2
  PIN B3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 21.450 2.690 24.260 2.910 ;
      LAYER Metal2 ;
        RECT 23.660 2.900 23.860 2.945 ;
        RECT 23.615 2.700 23.905 2.900 ;
        RECT 23.660 2.225 23.860 2.700 ;
    END
  END B3
  PIN B4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 28.170 2.690 30.980 2.910 ;
      LAYER Metal2 ;
        RECT 30.380 2.900 30.580 2.945 ;
        RECT 30.335 2.700 30.625 2.900 ;
        RECT 30.380 2.225 30.580 2.700 ;
    END
  END B4
  PIN B5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 34.890 2.690 37.700 2.910 ;
      LAYER Metal2 ;
        RECT 37.100 2.900 37.300 2.945 ;
        RECT 37.055 2.700 37.345 2.900 ;
        RECT 37.100 2.225 37.300 2.700 ;
    END
  END B5
  PIN B6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 41.610 2.690 44.420 2.910 ;
      LAYER Metal2 ;
        RECT 43.820 2.900 44.020 2.945 ;
        RECT 43.775 2.700 44.065 2.900 ;
        RECT 43.820 2.225 44.020 2.700 ;
    END
  END B6
  PIN B7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 48.330 2.690 51.140 2.910 ;
      LAYER Metal2 ;
        RECT 50.540 2.900 50.740 2.945 ;
        RECT 50.495 2.700 50.785 2.900 ;
        RECT 50.540 2.225 50.740 2.700 ;
    END
  END B7
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.330 6.090 5.120 6.310 ;
        RECT 0.000 1.850 3.590 2.070 ;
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
  PIN KA
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 2.270 53.760 2.490 ;
    END
  END KA
  PIN KSA
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.670 53.760 5.890 ;
    END
  END KSA
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 1.035 4.300 1.295 5.490 ;
        RECT 1.545 4.300 1.805 4.670 ;
        RECT 3.585 4.300 3.845 4.670 ;
        RECT 4.605 4.300 4.865 4.670 ;
        RECT 7.755 4.300 8.015 5.490 ;
        RECT 8.265 4.300 8.525 4.670 ;
        RECT 10.305 4.300 10.565 4.670 ;
        RECT 11.325 4.300 11.585 4.670 ;
        RECT 14.475 4.300 14.735 5.490 ;
        RECT 14.985 4.300 15.245 4.670 ;
        RECT 17.025 4.300 17.285 4.670 ;
        RECT 18.045 4.300 18.305 4.670 ;
        RECT 21.195 4.300 21.455 5.490 ;
        RECT 21.705 4.300 21.965 4.670 ;
        RECT 23.745 4.300 24.005 4.670 ;
        RECT 24.765 4.300 25.025 4.670 ;
        RECT 27.915 4.300 28.175 5.490 ;
        RECT 28.425 4.300 28.685 4.670 ;
        RECT 30.465 4.300 30.725 4.670 ;
        RECT 31.485 4.300 31.745 4.670 ;
        RECT 34.635 4.300 34.895 5.490 ;
        RECT 35.145 4.300 35.405 4.670 ;
        RECT 37.185 4.300 37.445 4.670 ;
        RECT 38.205 4.300 38.465 4.670 ;
        RECT 41.355 4.300 41.615 5.490 ;
        RECT 41.865 4.300 42.125 4.670 ;
        RECT 43.905 4.300 44.165 4.670 ;
        RECT 44.925 4.300 45.185 4.670 ;
        RECT 48.075 4.300 48.335 5.490 ;
        RECT 48.585 4.300 48.845 4.670 ;
        RECT 50.625 4.300 50.885 4.670 ;
        RECT 51.645 4.300 51.905 4.670 ;
        RECT 0.000 3.860 53.760 4.300 ;
        RECT 2.055 3.490 2.315 3.860 ;
        RECT 4.095 3.490 4.355 3.860 ;
        RECT 5.115 2.670 5.375 3.860 ;
        RECT 8.775 3.490 9.035 3.860 ;
        RECT 10.815 3.490 11.075 3.860 ;
        RECT 11.835 2.670 12.095 3.860 ;
        RECT 15.495 3.490 15.755 3.860 ;
        RECT 17.535 3.490 17.795 3.860 ;
        RECT 18.555 2.670 18.815 3.860 ;
        RECT 22.215 3.490 22.475 3.860 ;
        RECT 24.255 3.490 24.515 3.860 ;
        RECT 25.275 2.670 25.535 3.860 ;
        RECT 28.935 3.490 29.195 3.860 ;
        RECT 30.975 3.490 31.235 3.860 ;
        RECT 31.995 2.670 32.255 3.860 ;
        RECT 35.655 3.490 35.915 3.860 ;
        RECT 37.695 3.490 37.955 3.860 ;
        RECT 38.715 2.670 38.975 3.860 ;
        RECT 42.375 3.490 42.635 3.860 ;
        RECT 44.415 3.490 44.675 3.860 ;
        RECT 45.435 2.670 45.695 3.860 ;
        RECT 49.095 3.490 49.355 3.860 ;
        RECT 51.135 3.490 51.395 3.860 ;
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
        RECT 3.585 6.910 3.845 7.720 ;
        RECT 4.605 6.910 4.865 7.720 ;
        RECT 7.755 6.910 8.015 7.720 ;
        RECT 10.305 6.910 10.565 7.720 ;
        RECT 11.325 6.910 11.585 7.720 ;
        RECT 14.475 6.910 14.735 7.720 ;
        RECT 17.025 6.910 17.285 7.720 ;
        RECT 18.045 6.910 18.305 7.720 ;
        RECT 21.195 6.910 21.455 7.720 ;
        RECT 23.745 6.910 24.005 7.720 ;
        RECT 24.765 6.910 25.025 7.720 ;
        RECT 27.915 6.910 28.175 7.720 ;
        RECT 30.465 6.910 30.725 7.720 ;
        RECT 31.485 6.910 31.745 7.720 ;
        RECT 34.635 6.910 34.895 7.720 ;
        RECT 37.185 6.910 37.445 7.720 ;
        RECT 38.205 6.910 38.465 7.720 ;
        RECT 41.355 6.910 41.615 7.720 ;
        RECT 43.905 6.910 44.165 7.720 ;
        RECT 44.925 6.910 45.185 7.720 ;
        RECT 48.075 6.910 48.335 7.720 ;
        RECT 50.625 6.910 50.885 7.720 ;
        RECT 51.645 6.910 51.905 7.720 ;
        RECT 1.545 0.440 1.805 1.250 ;
        RECT 2.565 0.440 2.825 1.250 ;
        RECT 4.605 0.440 4.865 1.250 ;
        RECT 5.115 0.440 5.375 1.250 ;
        RECT 8.265 0.440 8.525 1.250 ;
        RECT 9.285 0.440 9.545 1.250 ;
        RECT 11.325 0.440 11.585 1.250 ;
        RECT 11.835 0.440 12.095 1.250 ;
        RECT 14.985 0.440 15.245 1.250 ;
        RECT 16.005 0.440 16.265 1.250 ;
        RECT 18.045 0.440 18.305 1.250 ;
        RECT 18.555 0.440 18.815 1.250 ;
        RECT 21.705 0.440 21.965 1.250 ;
        RECT 22.725 0.440 22.985 1.250 ;
        RECT 24.765 0.440 25.025 1.250 ;
        RECT 25.275 0.440 25.535 1.250 ;
        RECT 28.425 0.440 28.685 1.250 ;
        RECT 29.445 0.440 29.705 1.250 ;
        RECT 31.485 0.440 31.745 1.250 ;
        RECT 31.995 0.440 32.255 1.250 ;
        RECT 35.145 0.440 35.405 1.250 ;
        RECT 36.165 0.440 36.425 1.250 ;
        RECT 38.205 0.440 38.465 1.250 ;
        RECT 38.715 0.440 38.975 1.250 ;
        RECT 41.865 0.440 42.125 1.250 ;
        RECT 42.885 0.440 43.145 1.250 ;
        RECT 44.925 0.440 45.185 1.250 ;
        RECT 45.435 0.440 45.695 1.250 ;
        RECT 48.585 0.440 48.845 1.250 ;
        RECT 49.605 0.440 49.865 1.250 ;
        RECT 51.645 0.440 51.905 1.250 ;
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
        RECT 2.055 6.910 2.315 7.510 ;
        RECT 2.565 6.910 2.825 7.510 ;
        RECT 3.075 6.910 3.335 7.510 ;
        RECT 4.095 6.910 4.355 7.510 ;
        RECT 5.115 6.910 5.375 7.510 ;
        RECT 5.625 6.910 5.885 7.510 ;
        RECT 8.775 6.910 9.035 7.510 ;
        RECT 9.285 6.910 9.545 7.510 ;
        RECT 9.795 6.910 10.055 7.510 ;
        RECT 10.815 6.910 11.075 7.510 ;
        RECT 11.835 6.910 12.095 7.510 ;
        RECT 12.345 6.910 12.605 7.510 ;
        RECT 15.495 6.910 15.755 7.510 ;
        RECT 16.005 6.910 16.265 7.510 ;
        RECT 16.515 6.910 16.775 7.510 ;
        RECT 17.535 6.910 17.795 7.510 ;
        RECT 18.555 6.910 18.815 7.510 ;
        RECT 19.065 6.910 19.325 7.510 ;
        RECT 22.215 6.910 22.475 7.510 ;
        RECT 22.725 6.910 22.985 7.510 ;
        RECT 23.235 6.910 23.495 7.510 ;
        RECT 24.255 6.910 24.515 7.510 ;
        RECT 25.275 6.910 25.535 7.510 ;
        RECT 25.785 6.910 26.045 7.510 ;
        RECT 28.935 6.910 29.195 7.510 ;
        RECT 29.445 6.910 29.705 7.510 ;
        RECT 29.955 6.910 30.215 7.510 ;
        RECT 30.975 6.910 31.235 7.510 ;
        RECT 31.995 6.910 32.255 7.510 ;
        RECT 32.505 6.910 32.765 7.510 ;
        RECT 35.655 6.910 35.915 7.510 ;
        RECT 36.165 6.910 36.425 7.510 ;
        RECT 36.675 6.910 36.935 7.510 ;
        RECT 37.695 6.910 37.955 7.510 ;
        RECT 38.715 6.910 38.975 7.510 ;
        RECT 39.225 6.910 39.485 7.510 ;
        RECT 42.375 6.910 42.635 7.510 ;
        RECT 42.885 6.910 43.145 7.510 ;
        RECT 43.395 6.910 43.655 7.510 ;
        RECT 44.415 6.910 44.675 7.510 ;
        RECT 45.435 6.910 45.695 7.510 ;
        RECT 45.945 6.910 46.205 7.510 ;
        RECT 49.095 6.910 49.355 7.510 ;
        RECT 49.605 6.910 49.865 7.510 ;
        RECT 50.115 6.910 50.375 7.510 ;
        RECT 51.135 6.910 51.395 7.510 ;
        RECT 52.155 6.910 52.415 7.510 ;
        RECT 52.665 6.910 52.925 7.510 ;
        RECT 0.780 6.510 5.900 6.730 ;
        RECT 7.500 6.510 12.620 6.730 ;
        RECT 14.220 6.510 19.340 6.730 ;
        RECT 20.940 6.510 26.060 6.730 ;
        RECT 27.660 6.510 32.780 6.730 ;
        RECT 34.380 6.510 39.500 6.730 ;
        RECT 41.100 6.510 46.220 6.730 ;
        RECT 47.820 6.510 52.940 6.730 ;
        RECT 10.050 6.090 11.840 6.310 ;
        RECT 16.770 6.090 18.560 6.310 ;
        RECT 23.490 6.090 25.280 6.310 ;
        RECT 30.210 6.090 32.000 6.310 ;
        RECT 36.930 6.090 38.720 6.310 ;
        RECT 43.650 6.090 45.440 6.310 ;
        RECT 50.370 6.090 52.160 6.310 ;
        RECT 2.055 4.480 2.315 4.860 ;
        RECT 2.565 4.480 2.825 4.860 ;
        RECT 3.075 4.480 3.335 4.860 ;
        RECT 4.095 4.480 4.355 4.860 ;
        RECT 5.115 4.480 5.375 4.860 ;
        RECT 5.625 4.480 5.885 4.860 ;
        RECT 8.775 4.480 9.035 4.860 ;
        RECT 9.285 4.480 9.545 4.860 ;
        RECT 9.795 4.480 10.055 4.860 ;
        RECT 10.815 4.480 11.075 4.860 ;
        RECT 11.835 4.480 12.095 4.860 ;
        RECT 12.345 4.480 12.605 4.860 ;
        RECT 15.495 4.480 15.755 4.860 ;
        RECT 16.005 4.480 16.265 4.860 ;
        RECT 16.515 4.480 16.775 4.860 ;
        RECT 17.535 4.480 17.795 4.860 ;
        RECT 18.555 4.480 18.815 4.860 ;
        RECT 19.065 4.480 19.325 4.860 ;
        RECT 22.215 4.480 22.475 4.860 ;
        RECT 22.725 4.480 22.985 4.860 ;
        RECT 23.235 4.480 23.495 4.860 ;
        RECT 24.255 4.480 24.515 4.860 ;
        RECT 25.275 4.480 25.535 4.860 ;
        RECT 25.785 4.480 26.045 4.860 ;
        RECT 28.935 4.480 29.195 4.860 ;
        RECT 29.445 4.480 29.705 4.860 ;
        RECT 29.955 4.480 30.215 4.860 ;
        RECT 30.975 4.480 31.235 4.860 ;
        RECT 31.995 4.480 32.255 4.860 ;
        RECT 32.505 4.480 32.765 4.860 ;
        RECT 35.655 4.480 35.915 4.860 ;
        RECT 36.165 4.480 36.425 4.860 ;
        RECT 36.675 4.480 36.935 4.860 ;
        RECT 37.695 4.480 37.955 4.860 ;
        RECT 38.715 4.480 38.975 4.860 ;
        RECT 39.225 4.480 39.485 4.860 ;
        RECT 42.375 4.480 42.635 4.860 ;
        RECT 42.885 4.480 43.145 4.860 ;
        RECT 43.395 4.480 43.655 4.860 ;
        RECT 44.415 4.480 44.675 4.860 ;
        RECT 45.435 4.480 45.695 4.860 ;
        RECT 45.945 4.480 46.205 4.860 ;
        RECT 49.095 4.480 49.355 4.860 ;
        RECT 49.605 4.480 49.865 4.860 ;
        RECT 50.115 4.480 50.375 4.860 ;
        RECT 51.135 4.480 51.395 4.860 ;
        RECT 52.155 4.480 52.415 4.860 ;
        RECT 52.665 4.480 52.925 4.860 ;
        RECT 1.545 3.300 1.805 3.680 ;
        RECT 2.565 3.300 2.825 3.680 ;
        RECT 3.075 3.300 3.335 3.680 ;
        RECT 3.585 3.300 3.845 3.680 ;
        RECT 4.605 3.300 4.865 3.680 ;
        RECT 5.625 2.670 5.885 3.650 ;
        RECT 8.265 3.300 8.525 3.680 ;
        RECT 9.285 3.300 9.545 3.680 ;
        RECT 9.795 3.300 10.055 3.680 ;
        RECT 10.305 3.300 10.565 3.680 ;
        RECT 11.325 3.300 11.585 3.680 ;
        RECT 12.345 2.670 12.605 3.650 ;
        RECT 14.985 3.300 15.245 3.680 ;
        RECT 16.005 3.300 16.265 3.680 ;
        RECT 16.515 3.300 16.775 3.680 ;
        RECT 17.025 3.300 17.285 3.680 ;
        RECT 18.045 3.300 18.305 3.680 ;
        RECT 19.065 2.670 19.325 3.650 ;
        RECT 21.705 3.300 21.965 3.680 ;
        RECT 22.725 3.300 22.985 3.680 ;
        RECT 23.235 3.300 23.495 3.680 ;
        RECT 23.745 3.300 24.005 3.680 ;
        RECT 24.765 3.300 25.025 3.680 ;
        RECT 25.785 2.670 26.045 3.650 ;
        RECT 28.425 3.300 28.685 3.680 ;
        RECT 29.445 3.300 29.705 3.680 ;
        RECT 29.955 3.300 30.215 3.680 ;
        RECT 30.465 3.300 30.725 3.680 ;
        RECT 31.485 3.300 31.745 3.680 ;
        RECT 32.505 2.670 32.765 3.650 ;
        RECT 35.145 3.300 35.405 3.680 ;
        RECT 36.165 3.300 36.425 3.680 ;
        RECT 36.675 3.300 36.935 3.680 ;
        RECT 37.185 3.300 37.445 3.680 ;
        RECT 38.205 3.300 38.465 3.680 ;
        RECT 39.225 2.670 39.485 3.650 ;
        RECT 41.865 3.300 42.125 3.680 ;
        RECT 42.885 3.300 43.145 3.680 ;
        RECT 43.395 3.300 43.655 3.680 ;
        RECT 43.905 3.300 44.165 3.680 ;
        RECT 44.925 3.300 45.185 3.680 ;
        RECT 45.945 2.670 46.205 3.650 ;
        RECT 48.585 3.300 48.845 3.680 ;
        RECT 49.605 3.300 49.865 3.680 ;
        RECT 50.115 3.300 50.375 3.680 ;
        RECT 50.625 3.300 50.885 3.680 ;
        RECT 51.645 3.300 51.905 3.680 ;
        RECT 5.610 1.850 10.310 2.070 ;
        RECT 12.330 1.850 17.030 2.070 ;
        RECT 19.050 1.850 23.750 2.070 ;
        RECT 25.770 1.850 30.470 2.070 ;
        RECT 32.490 1.850 37.190 2.070 ;
        RECT 39.210 1.850 43.910 2.070 ;
        RECT 45.930 1.850 50.630 2.070 ;
        RECT 5.105 1.430 5.630 1.650 ;
        RECT 11.825 1.430 12.350 1.650 ;
        RECT 18.545 1.430 19.070 1.650 ;
        RECT 25.265 1.430 25.790 1.650 ;
        RECT 31.985 1.430 32.510 1.650 ;
        RECT 38.705 1.430 39.230 1.650 ;
        RECT 45.425 1.430 45.950 1.650 ;
        RECT 52.145 1.430 52.670 1.650 ;
        RECT 0.525 0.650 0.785 1.250 ;
        RECT 1.035 0.650 1.295 1.250 ;
        RECT 2.055 0.650 2.315 1.250 ;
        RECT 3.075 0.650 3.335 1.250 ;
        RECT 3.585 0.650 3.845 1.250 ;
        RECT 4.095 0.650 4.355 1.250 ;
        RECT 5.625 0.650 5.885 1.250 ;
        RECT 7.245 0.650 7.505 1.250 ;
        RECT 7.755 0.650 8.015 1.250 ;
        RECT 8.775 0.650 9.035 1.250 ;
        RECT 9.795 0.650 10.055 1.250 ;
        RECT 10.305 0.650 10.565 1.250 ;
        RECT 10.815 0.650 11.075 1.250 ;
        RECT 12.345 0.650 12.605 1.250 ;
        RECT 13.965 0.650 14.225 1.250 ;
        RECT 14.475 0.650 14.735 1.250 ;
        RECT 15.495 0.650 15.755 1.250 ;
        RECT 16.515 0.650 16.775 1.250 ;
        RECT 17.025 0.650 17.285 1.250 ;
        RECT 17.535 0.650 17.795 1.250 ;
        RECT 19.065 0.650 19.325 1.250 ;
        RECT 20.685 0.650 20.945 1.250 ;
        RECT 21.195 0.650 21.455 1.250 ;
        RECT 22.215 0.650 22.475 1.250 ;
        RECT 23.235 0.650 23.495 1.250 ;
        RECT 23.745 0.650 24.005 1.250 ;
        RECT 24.255 0.650 24.515 1.250 ;
        RECT 25.785 0.650 26.045 1.250 ;
        RECT 27.405 0.650 27.665 1.250 ;
        RECT 27.915 0.650 28.175 1.250 ;
        RECT 28.935 0.650 29.195 1.250 ;
        RECT 29.955 0.650 30.215 1.250 ;
        RECT 30.465 0.650 30.725 1.250 ;
        RECT 30.975 0.650 31.235 1.250 ;
        RECT 32.505 0.650 32.765 1.250 ;
        RECT 34.125 0.650 34.385 1.250 ;
        RECT 34.635 0.650 34.895 1.250 ;
        RECT 35.655 0.650 35.915 1.250 ;
        RECT 36.675 0.650 36.935 1.250 ;
        RECT 37.185 0.650 37.445 1.250 ;
        RECT 37.695 0.650 37.955 1.250 ;
        RECT 39.225 0.650 39.485 1.250 ;
        RECT 40.845 0.650 41.105 1.250 ;
        RECT 41.355 0.650 41.615 1.250 ;
        RECT 42.375 0.650 42.635 1.250 ;
        RECT 43.395 0.650 43.655 1.250 ;
        RECT 43.905 0.650 44.165 1.250 ;
        RECT 44.415 0.650 44.675 1.250 ;
        RECT 45.945 0.650 46.205 1.250 ;
        RECT 47.565 0.650 47.825 1.250 ;
        RECT 48.075 0.650 48.335 1.250 ;
        RECT 49.095 0.650 49.355 1.250 ;
        RECT 50.115 0.650 50.375 1.250 ;
        RECT 50.625 0.650 50.885 1.250 ;
        RECT 51.135 0.650 51.395 1.250 ;
      LAYER Metal2 ;
        RECT 2.085 6.720 2.285 7.355 ;
        RECT 4.125 7.310 4.325 7.355 ;
        RECT 5.145 7.310 5.345 7.355 ;
        RECT 4.125 7.110 5.345 7.310 ;
        RECT 4.125 7.065 4.325 7.110 ;
        RECT 5.145 7.065 5.345 7.110 ;
        RECT 5.655 6.720 5.855 7.355 ;
        RECT 8.805 6.720 9.005 7.355 ;
        RECT 10.845 7.310 11.045 7.355 ;
        RECT 11.865 7.310 12.065 7.355 ;
        RECT 10.845 7.110 12.065 7.310 ;
        RECT 10.845 7.065 11.045 7.110 ;
        RECT 11.865 7.065 12.065 7.110 ;
        RECT 12.375 6.720 12.575 7.355 ;
        RECT 15.525 6.720 15.725 7.355 ;
        RECT 17.565 7.310 17.765 7.355 ;
        RECT 18.585 7.310 18.785 7.355 ;
        RECT 17.565 7.110 18.785 7.310 ;
        RECT 17.565 7.065 17.765 7.110 ;
        RECT 18.585 7.065 18.785 7.110 ;
        RECT 19.095 6.720 19.295 7.355 ;
        RECT 22.245 6.720 22.445 7.355 ;
        RECT 24.285 7.310 24.485 7.355 ;
        RECT 25.305 7.310 25.505 7.355 ;
        RECT 24.285 7.110 25.505 7.310 ;
        RECT 24.285 7.065 24.485 7.110 ;
        RECT 25.305 7.065 25.505 7.110 ;
        RECT 25.815 6.720 26.015 7.355 ;
        RECT 28.965 6.720 29.165 7.355 ;
        RECT 31.005 7.310 31.205 7.355 ;
        RECT 32.025 7.310 32.225 7.355 ;
        RECT 31.005 7.110 32.225 7.310 ;
        RECT 31.005 7.065 31.205 7.110 ;
        RECT 32.025 7.065 32.225 7.110 ;
        RECT 32.535 6.720 32.735 7.355 ;
        RECT 35.685 6.720 35.885 7.355 ;
        RECT 37.725 7.310 37.925 7.355 ;
        RECT 38.745 7.310 38.945 7.355 ;
        RECT 37.725 7.110 38.945 7.310 ;
        RECT 37.725 7.065 37.925 7.110 ;
        RECT 38.745 7.065 38.945 7.110 ;
        RECT 39.255 6.720 39.455 7.355 ;
        RECT 42.405 6.720 42.605 7.355 ;
        RECT 44.445 7.310 44.645 7.355 ;
        RECT 45.465 7.310 45.665 7.355 ;
        RECT 44.445 7.110 45.665 7.310 ;
        RECT 44.445 7.065 44.645 7.110 ;
        RECT 45.465 7.065 45.665 7.110 ;
        RECT 45.975 6.720 46.175 7.355 ;
        RECT 49.125 6.720 49.325 7.355 ;
        RECT 51.165 7.310 51.365 7.355 ;
        RECT 52.185 7.310 52.385 7.355 ;
        RECT 51.165 7.110 52.385 7.310 ;
        RECT 51.165 7.065 51.365 7.110 ;
        RECT 52.185 7.065 52.385 7.110 ;
        RECT 52.695 6.720 52.895 7.355 ;
        RECT 2.040 6.520 2.330 6.720 ;
        RECT 5.610 6.520 5.900 6.720 ;
        RECT 8.760 6.520 9.050 6.720 ;
        RECT 12.330 6.520 12.620 6.720 ;
        RECT 15.480 6.520 15.770 6.720 ;
        RECT 19.050 6.520 19.340 6.720 ;
        RECT 22.200 6.520 22.490 6.720 ;
        RECT 25.770 6.520 26.060 6.720 ;
        RECT 28.920 6.520 29.210 6.720 ;
        RECT 32.490 6.520 32.780 6.720 ;
        RECT 35.640 6.520 35.930 6.720 ;
        RECT 39.210 6.520 39.500 6.720 ;
        RECT 42.360 6.520 42.650 6.720 ;
        RECT 45.930 6.520 46.220 6.720 ;
        RECT 49.080 6.520 49.370 6.720 ;
        RECT 52.650 6.520 52.940 6.720 ;
        RECT 2.085 4.485 2.285 6.520 ;
        RECT 4.125 4.730 4.325 4.775 ;
        RECT 5.145 4.730 5.345 4.775 ;
        RECT 4.125 4.530 5.345 4.730 ;
        RECT 4.125 4.485 4.325 4.530 ;
        RECT 5.145 4.485 5.345 4.530 ;
        RECT 5.655 4.485 5.855 6.520 ;
        RECT 8.805 4.485 9.005 6.520 ;
        RECT 10.845 4.730 11.045 4.775 ;
        RECT 11.865 4.730 12.065 4.775 ;
        RECT 10.845 4.530 12.065 4.730 ;
        RECT 10.845 4.485 11.045 4.530 ;
        RECT 11.865 4.485 12.065 4.530 ;
        RECT 12.375 4.485 12.575 6.520 ;
        RECT 15.525 4.485 15.725 6.520 ;
        RECT 17.565 4.730 17.765 4.775 ;
        RECT 18.585 4.730 18.785 4.775 ;
        RECT 17.565 4.530 18.785 4.730 ;
        RECT 17.565 4.485 17.765 4.530 ;
        RECT 18.585 4.485 18.785 4.530 ;
        RECT 19.095 4.485 19.295 6.520 ;
        RECT 22.245 4.485 22.445 6.520 ;
        RECT 24.285 4.730 24.485 4.775 ;
        RECT 25.305 4.730 25.505 4.775 ;
        RECT 24.285 4.530 25.505 4.730 ;
        RECT 24.285 4.485 24.485 4.530 ;
        RECT 25.305 4.485 25.505 4.530 ;
        RECT 25.815 4.485 26.015 6.520 ;
        RECT 28.965 4.485 29.165 6.520 ;
        RECT 31.005 4.730 31.205 4.775 ;
        RECT 32.025 4.730 32.225 4.775 ;
        RECT 31.005 4.530 32.225 4.730 ;
        RECT 31.005 4.485 31.205 4.530 ;
        RECT 32.025 4.485 32.225 4.530 ;
        RECT 32.535 4.485 32.735 6.520 ;
        RECT 35.685 4.485 35.885 6.520 ;
        RECT 37.725 4.730 37.925 4.775 ;
        RECT 38.745 4.730 38.945 4.775 ;
        RECT 37.725 4.530 38.945 4.730 ;
        RECT 37.725 4.485 37.925 4.530 ;
        RECT 38.745 4.485 38.945 4.530 ;
        RECT 39.255 4.485 39.455 6.520 ;
        RECT 42.405 4.485 42.605 6.520 ;
        RECT 44.445 4.730 44.645 4.775 ;
        RECT 45.465 4.730 45.665 4.775 ;
        RECT 44.445 4.530 45.665 4.730 ;
        RECT 44.445 4.485 44.645 4.530 ;
        RECT 45.465 4.485 45.665 4.530 ;
        RECT 45.975 4.485 46.175 6.520 ;
        RECT 49.125 4.485 49.325 6.520 ;
        RECT 51.165 4.730 51.365 4.775 ;
        RECT 52.185 4.730 52.385 4.775 ;
        RECT 51.165 4.530 52.385 4.730 ;
        RECT 51.165 4.485 51.365 4.530 ;
        RECT 52.185 4.485 52.385 4.530 ;
        RECT 52.695 4.485 52.895 6.520 ;
        RECT 1.575 3.630 1.775 3.675 ;
        RECT 3.105 3.630 3.305 3.675 ;
        RECT 0.555 3.430 3.305 3.630 ;
        RECT 0.555 0.805 0.755 3.430 ;
        RECT 1.575 3.385 1.775 3.430 ;
        RECT 3.045 3.385 3.305 3.430 ;
        RECT 3.615 3.630 3.815 3.675 ;
        RECT 4.635 3.630 4.835 3.675 ;
        RECT 8.295 3.630 8.495 3.675 ;
        RECT 9.825 3.630 10.025 3.675 ;
        RECT 3.615 3.430 4.835 3.630 ;
        RECT 3.615 3.385 3.815 3.430 ;
        RECT 4.635 3.385 4.835 3.430 ;
        RECT 7.275 3.430 10.025 3.630 ;
        RECT 3.045 1.640 3.245 3.385 ;
        RECT 5.655 2.060 5.855 3.305 ;
        RECT 5.610 1.860 5.900 2.060 ;
        RECT 3.045 1.440 5.395 1.640 ;
        RECT 1.065 1.050 1.265 1.095 ;
        RECT 2.085 1.050 2.285 1.095 ;
        RECT 3.105 1.050 3.305 1.095 ;
        RECT 1.065 0.850 3.305 1.050 ;
        RECT 1.065 0.805 1.265 0.850 ;
        RECT 2.085 0.805 2.285 0.850 ;
        RECT 3.105 0.805 3.305 0.850 ;
        RECT 3.615 0.805 3.815 1.440 ;
        RECT 5.655 0.805 5.855 1.860 ;
        RECT 7.275 0.805 7.475 3.430 ;
        RECT 8.295 3.385 8.495 3.430 ;
        RECT 9.765 3.385 10.025 3.430 ;
        RECT 10.335 3.630 10.535 3.675 ;
        RECT 11.355 3.630 11.555 3.675 ;
        RECT 15.015 3.630 15.215 3.675 ;
        RECT 16.545 3.630 16.745 3.675 ;
        RECT 10.335 3.430 11.555 3.630 ;
        RECT 10.335 3.385 10.535 3.430 ;
        RECT 11.355 3.385 11.555 3.430 ;
        RECT 13.995 3.430 16.745 3.630 ;
        RECT 9.765 1.640 9.965 3.385 ;
        RECT 12.375 2.060 12.575 3.305 ;
        RECT 12.330 1.860 12.620 2.060 ;
        RECT 9.765 1.440 12.115 1.640 ;
        RECT 7.785 1.050 7.985 1.095 ;
        RECT 8.805 1.050 9.005 1.095 ;
        RECT 9.825 1.050 10.025 1.095 ;
        RECT 7.785 0.850 10.025 1.050 ;
        RECT 7.785 0.805 7.985 0.850 ;
        RECT 8.805 0.805 9.005 0.850 ;
        RECT 9.825 0.805 10.025 0.850 ;
        RECT 10.335 0.805 10.535 1.440 ;
        RECT 12.375 0.805 12.575 1.860 ;
        RECT 13.995 0.805 14.195 3.430 ;
        RECT 15.015 3.385 15.215 3.430 ;
        RECT 16.485 3.385 16.745 3.430 ;
        RECT 17.055 3.630 17.255 3.675 ;
        RECT 18.075 3.630 18.275 3.675 ;
        RECT 21.735 3.630 21.935 3.675 ;
        RECT 23.265 3.630 23.465 3.675 ;
        RECT 17.055 3.430 18.275 3.630 ;
        RECT 17.055 3.385 17.255 3.430 ;
        RECT 18.075 3.385 18.275 3.430 ;
        RECT 20.715 3.430 23.465 3.630 ;
        RECT 16.485 1.640 16.685 3.385 ;
        RECT 19.095 2.060 19.295 3.305 ;
        RECT 19.050 1.860 19.340 2.060 ;
        RECT 16.485 1.440 18.835 1.640 ;
        RECT 14.505 1.050 14.705 1.095 ;
        RECT 15.525 1.050 15.725 1.095 ;
        RECT 16.545 1.050 16.745 1.095 ;
        RECT 14.505 0.850 16.745 1.050 ;
        RECT 14.505 0.805 14.705 0.850 ;
        RECT 15.525 0.805 15.725 0.850 ;
        RECT 16.545 0.805 16.745 0.850 ;
        RECT 17.055 0.805 17.255 1.440 ;
        RECT 19.095 0.805 19.295 1.860 ;
        RECT 20.715 0.805 20.915 3.430 ;
        RECT 21.735 3.385 21.935 3.430 ;
        RECT 23.205 3.385 23.465 3.430 ;
        RECT 23.775 3.630 23.975 3.675 ;
        RECT 24.795 3.630 24.995 3.675 ;
        RECT 28.455 3.630 28.655 3.675 ;
        RECT 29.985 3.630 30.185 3.675 ;
        RECT 23.775 3.430 24.995 3.630 ;
        RECT 23.775 3.385 23.975 3.430 ;
        RECT 24.795 3.385 24.995 3.430 ;
        RECT 27.435 3.430 30.185 3.630 ;
        RECT 23.205 1.640 23.405 3.385 ;
        RECT 25.815 2.060 26.015 3.305 ;
        RECT 25.770 1.860 26.060 2.060 ;
        RECT 23.205 1.440 25.555 1.640 ;
        RECT 21.225 1.050 21.425 1.095 ;
        RECT 22.245 1.050 22.445 1.095 ;
        RECT 23.265 1.050 23.465 1.095 ;
        RECT 21.225 0.850 23.465 1.050 ;
        RECT 21.225 0.805 21.425 0.850 ;
        RECT 22.245 0.805 22.445 0.850 ;
        RECT 23.265 0.805 23.465 0.850 ;
        RECT 23.775 0.805 23.975 1.440 ;
        RECT 25.815 0.805 26.015 1.860 ;
        RECT 27.435 0.805 27.635 3.430 ;
        RECT 28.455 3.385 28.655 3.430 ;
        RECT 29.925 3.385 30.185 3.430 ;
        RECT 30.495 3.630 30.695 3.675 ;
        RECT 31.515 3.630 31.715 3.675 ;
        RECT 35.175 3.630 35.375 3.675 ;
        RECT 36.705 3.630 36.905 3.675 ;
        RECT 30.495 3.430 31.715 3.630 ;
        RECT 30.495 3.385 30.695 3.430 ;
        RECT 31.515 3.385 31.715 3.430 ;
        RECT 34.155 3.430 36.905 3.630 ;
        RECT 29.925 1.640 30.125 3.385 ;
        RECT 32.535 2.060 32.735 3.305 ;
        RECT 32.490 1.860 32.780 2.060 ;
        RECT 29.925 1.440 32.275 1.640 ;
        RECT 27.945 1.050 28.145 1.095 ;
        RECT 28.965 1.050 29.165 1.095 ;
        RECT 29.985 1.050 30.185 1.095 ;
        RECT 27.945 0.850 30.185 1.050 ;
        RECT 27.945 0.805 28.145 0.850 ;
        RECT 28.965 0.805 29.165 0.850 ;
        RECT 29.985 0.805 30.185 0.850 ;
        RECT 30.495 0.805 30.695 1.440 ;
        RECT 32.535 0.805 32.735 1.860 ;
        RECT 34.155 0.805 34.355 3.430 ;
        RECT 35.175 3.385 35.375 3.430 ;
        RECT 36.645 3.385 36.905 3.430 ;
        RECT 37.215 3.630 37.415 3.675 ;
        RECT 38.235 3.630 38.435 3.675 ;
        RECT 41.895 3.630 42.095 3.675 ;
        RECT 43.425 3.630 43.625 3.675 ;
        RECT 37.215 3.430 38.435 3.630 ;
        RECT 37.215 3.385 37.415 3.430 ;
        RECT 38.235 3.385 38.435 3.430 ;
        RECT 40.875 3.430 43.625 3.630 ;
        RECT 36.645 1.640 36.845 3.385 ;
        RECT 39.255 2.060 39.455 3.305 ;
        RECT 39.210 1.860 39.500 2.060 ;
        RECT 36.645 1.440 38.995 1.640 ;
        RECT 34.665 1.050 34.865 1.095 ;
        RECT 35.685 1.050 35.885 1.095 ;
        RECT 36.705 1.050 36.905 1.095 ;
        RECT 34.665 0.850 36.905 1.050 ;
        RECT 34.665 0.805 34.865 0.850 ;
        RECT 35.685 0.805 35.885 0.850 ;
        RECT 36.705 0.805 36.905 0.850 ;
        RECT 37.215 0.805 37.415 1.440 ;
        RECT 39.255 0.805 39.455 1.860 ;
        RECT 40.875 0.805 41.075 3.430 ;
        RECT 41.895 3.385 42.095 3.430 ;
        RECT 43.365 3.385 43.625 3.430 ;
        RECT 43.935 3.630 44.135 3.675 ;
        RECT 44.955 3.630 45.155 3.675 ;
        RECT 48.615 3.630 48.815 3.675 ;
        RECT 50.145 3.630 50.345 3.675 ;
        RECT 43.935 3.430 45.155 3.630 ;
        RECT 43.935 3.385 44.135 3.430 ;
        RECT 44.955 3.385 45.155 3.430 ;
        RECT 47.595 3.430 50.345 3.630 ;
        RECT 43.365 1.640 43.565 3.385 ;
        RECT 45.975 2.060 46.175 3.305 ;
        RECT 45.930 1.860 46.220 2.060 ;
        RECT 43.365 1.440 45.715 1.640 ;
        RECT 41.385 1.050 41.585 1.095 ;
        RECT 42.405 1.050 42.605 1.095 ;
        RECT 43.425 1.050 43.625 1.095 ;
        RECT 41.385 0.850 43.625 1.050 ;
        RECT 41.385 0.805 41.585 0.850 ;
        RECT 42.405 0.805 42.605 0.850 ;
        RECT 43.425 0.805 43.625 0.850 ;
        RECT 43.935 0.805 44.135 1.440 ;
        RECT 45.975 0.805 46.175 1.860 ;
        RECT 47.595 0.805 47.795 3.430 ;
        RECT 48.615 3.385 48.815 3.430 ;
        RECT 50.085 3.385 50.345 3.430 ;
        RECT 50.655 3.630 50.855 3.675 ;
        RECT 51.675 3.630 51.875 3.675 ;
        RECT 50.655 3.430 51.875 3.630 ;
        RECT 50.655 3.385 50.855 3.430 ;
        RECT 51.675 3.385 51.875 3.430 ;
        RECT 50.085 1.640 50.285 3.385 ;
        RECT 50.085 1.440 52.435 1.640 ;
        RECT 48.105 1.050 48.305 1.095 ;
        RECT 49.125 1.050 49.325 1.095 ;
        RECT 50.145 1.050 50.345 1.095 ;
        RECT 48.105 0.850 50.345 1.050 ;
        RECT 48.105 0.805 48.305 0.850 ;
        RECT 49.125 0.805 49.325 0.850 ;
        RECT 50.145 0.805 50.345 0.850 ;
        RECT 50.655 0.805 50.855 1.440 ;
  END
END icc_add8_dmla
END LIBRARY
