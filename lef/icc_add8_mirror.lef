# Written by layout/lef_magic.tcl from the layout of icc_add8_mirror and layout/template.tcl.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO icc_add8_mirror
  CLASS BLOCK ;
  FOREIGN icc_add8_mirror ;
  ORIGIN 0.000 0.000 ;
  SIZE 53.760 BY 8.160 ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.780 1.430 4.610 1.650 ;
      LAYER Metal2 ;
        RECT 1.580 1.640 1.780 2.060 ;
        RECT 1.535 1.440 1.825 1.640 ;
        RECT 1.580 1.340 1.780 1.440 ;
    END
  END A0
  PIN AN1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.500 1.430 11.330 1.650 ;
      LAYER Metal2 ;
        RECT 8.300 1.640 8.500 2.060 ;
        RECT 8.255 1.440 8.545 1.640 ;
        RECT 8.300 1.340 8.500 1.440 ;
    END
  END AN1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 14.220 1.430 18.050 1.650 ;
      LAYER Metal2 ;
        RECT 15.020 1.640 15.220 2.060 ;
        RECT 14.975 1.440 15.265 1.640 ;
        RECT 15.020 1.340 15.220 1.440 ;
    END
  END A2
  PIN AN3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 20.940 1.430 24.770 1.650 ;
      LAYER Metal2 ;
        RECT 21.740 1.640 21.940 2.060 ;
        RECT 21.695 1.440 21.985 1.640 ;
        RECT 21.740 1.340 21.940 1.440 ;
    END
  END AN3
  PIN A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 27.660 1.430 31.490 1.650 ;
      LAYER Metal2 ;
        RECT 28.460 1.640 28.660 2.060 ;
        RECT 28.415 1.440 28.705 1.640 ;
        RECT 28.460 1.340 28.660 1.440 ;
    END
  END A4
  PIN AN5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 34.380 1.430 38.210 1.650 ;
      LAYER Metal2 ;
        RECT 35.180 1.640 35.380 2.060 ;
        RECT 35.135 1.440 35.425 1.640 ;
        RECT 35.180 1.340 35.380 1.440 ;
    END
  END AN5
  PIN A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 41.100 1.430 44.930 1.650 ;
      LAYER Metal2 ;
        RECT 41.900 1.640 42.100 2.060 ;
        RECT 41.855 1.440 42.145 1.640 ;
        RECT 41.900 1.340 42.100 1.440 ;
    END
  END A6
  PIN AN7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 47.820 1.430 51.650 1.650 ;
      LAYER Metal2 ;
        RECT 48.620 1.640 48.820 2.060 ;
        RECT 48.575 1.440 48.865 1.640 ;
        RECT 48.620 1.340 48.820 1.440 ;
    END
  END AN7
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.330 6.090 5.120 6.310 ;
        RECT 1.290 2.270 5.120 2.490 ;
      LAYER Metal2 ;
        RECT 3.455 2.280 3.745 2.480 ;
        RECT 3.500 1.760 3.700 2.280 ;
    END
  END B0
  PIN BN1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.050 6.090 11.840 6.310 ;
        RECT 8.010 2.270 11.840 2.490 ;
      LAYER Metal2 ;
        RECT 10.175 2.280 10.465 2.480 ;
        RECT 10.220 1.760 10.420 2.280 ;
    END
  END BN1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 16.770 6.090 18.560 6.310 ;
        RECT 14.730 2.270 18.560 2.490 ;
      LAYER Metal2 ;
        RECT 16.895 2.280 17.185 2.480 ;
        RECT 16.940 1.760 17.140 2.280 ;
    END
  END B2
  PIN BN3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 23.490 6.090 25.280 6.310 ;
        RECT 21.450 2.270 25.280 2.490 ;
      LAYER Metal2 ;
        RECT 23.615 2.280 23.905 2.480 ;
        RECT 23.660 1.760 23.860 2.280 ;
    END
  END BN3
  PIN B4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 30.210 6.090 32.000 6.310 ;
        RECT 28.170 2.270 32.000 2.490 ;
      LAYER Metal2 ;
        RECT 30.335 2.280 30.625 2.480 ;
        RECT 30.380 1.760 30.580 2.280 ;
    END
  END B4
  PIN BN5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 36.930 6.090 38.720 6.310 ;
        RECT 34.890 2.270 38.720 2.490 ;
      LAYER Metal2 ;
        RECT 37.055 2.280 37.345 2.480 ;
        RECT 37.100 1.760 37.300 2.280 ;
    END
  END BN5
  PIN B6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 43.650 6.090 45.440 6.310 ;
        RECT 41.610 2.270 45.440 2.490 ;
      LAYER Metal2 ;
        RECT 43.775 2.280 44.065 2.480 ;
        RECT 43.820 1.760 44.020 2.280 ;
    END
  END B6
  PIN BN7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 50.370 6.090 52.160 6.310 ;
        RECT 48.330 2.270 52.160 2.490 ;
      LAYER Metal2 ;
        RECT 50.495 2.280 50.785 2.480 ;
        RECT 50.540 1.760 50.740 2.280 ;
    END
  END BN7
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 1.850 5.630 2.070 ;
    END
  END CI
  PIN SN0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.585 6.910 3.845 7.510 ;
        RECT 0.575 6.510 3.860 6.730 ;
        RECT 3.585 4.510 3.845 5.490 ;
      LAYER Metal2 ;
        RECT 0.620 6.720 0.820 6.980 ;
        RECT 3.615 6.720 3.815 7.200 ;
        RECT 0.575 6.520 0.865 6.720 ;
        RECT 3.570 6.520 3.860 6.720 ;
        RECT 0.620 6.260 0.820 6.520 ;
        RECT 3.615 5.200 3.815 6.520 ;
    END
  END SN0
  PIN S1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.305 6.910 10.565 7.510 ;
        RECT 7.295 6.510 10.580 6.730 ;
        RECT 10.305 4.510 10.565 5.490 ;
      LAYER Metal2 ;
        RECT 7.340 6.720 7.540 6.980 ;
        RECT 10.335 6.720 10.535 7.200 ;
        RECT 7.295 6.520 7.585 6.720 ;
        RECT 10.290 6.520 10.580 6.720 ;
        RECT 7.340 6.260 7.540 6.520 ;
        RECT 10.335 5.200 10.535 6.520 ;
    END
  END S1
  PIN SN2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 17.025 6.910 17.285 7.510 ;
        RECT 14.015 6.510 17.300 6.730 ;
        RECT 17.025 4.510 17.285 5.490 ;
      LAYER Metal2 ;
        RECT 14.060 6.720 14.260 6.980 ;
        RECT 17.055 6.720 17.255 7.200 ;
        RECT 14.015 6.520 14.305 6.720 ;
        RECT 17.010 6.520 17.300 6.720 ;
        RECT 14.060 6.260 14.260 6.520 ;
        RECT 17.055 5.200 17.255 6.520 ;
    END
  END SN2
  PIN S3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 23.745 6.910 24.005 7.510 ;
        RECT 20.735 6.510 24.020 6.730 ;
        RECT 23.745 4.510 24.005 5.490 ;
      LAYER Metal2 ;
        RECT 20.780 6.720 20.980 6.980 ;
        RECT 23.775 6.720 23.975 7.200 ;
        RECT 20.735 6.520 21.025 6.720 ;
        RECT 23.730 6.520 24.020 6.720 ;
        RECT 20.780 6.260 20.980 6.520 ;
        RECT 23.775 5.200 23.975 6.520 ;
    END
  END S3
  PIN SN4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 30.465 6.910 30.725 7.510 ;
        RECT 27.455 6.510 30.740 6.730 ;
        RECT 30.465 4.510 30.725 5.490 ;
      LAYER Metal2 ;
        RECT 27.500 6.720 27.700 6.980 ;
        RECT 30.495 6.720 30.695 7.200 ;
        RECT 27.455 6.520 27.745 6.720 ;
        RECT 30.450 6.520 30.740 6.720 ;
        RECT 27.500 6.260 27.700 6.520 ;
        RECT 30.495 5.200 30.695 6.520 ;
    END
  END SN4
  PIN S5
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 37.185 6.910 37.445 7.510 ;
        RECT 34.175 6.510 37.460 6.730 ;
        RECT 37.185 4.510 37.445 5.490 ;
      LAYER Metal2 ;
        RECT 34.220 6.720 34.420 6.980 ;
        RECT 37.215 6.720 37.415 7.200 ;
        RECT 34.175 6.520 34.465 6.720 ;
        RECT 37.170 6.520 37.460 6.720 ;
        RECT 34.220 6.260 34.420 6.520 ;
        RECT 37.215 5.200 37.415 6.520 ;
    END
  END S5
  PIN SN6
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 43.905 6.910 44.165 7.510 ;
        RECT 40.895 6.510 44.180 6.730 ;
        RECT 43.905 4.510 44.165 5.490 ;
      LAYER Metal2 ;
        RECT 40.940 6.720 41.140 6.980 ;
        RECT 43.935 6.720 44.135 7.200 ;
        RECT 40.895 6.520 41.185 6.720 ;
        RECT 43.890 6.520 44.180 6.720 ;
        RECT 40.940 6.260 41.140 6.520 ;
        RECT 43.935 5.200 44.135 6.520 ;
    END
  END SN6
  PIN S7
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 50.625 6.910 50.885 7.510 ;
        RECT 47.615 6.510 50.900 6.730 ;
        RECT 50.625 4.510 50.885 5.490 ;
      LAYER Metal2 ;
        RECT 47.660 6.720 47.860 6.980 ;
        RECT 50.655 6.720 50.855 7.200 ;
        RECT 47.615 6.520 47.905 6.720 ;
        RECT 50.610 6.520 50.900 6.720 ;
        RECT 47.660 6.260 47.860 6.520 ;
        RECT 50.655 5.200 50.855 6.520 ;
    END
  END S7
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 50.880 5.670 53.140 5.890 ;
        RECT 47.565 2.670 47.825 3.650 ;
        RECT 49.605 2.670 49.865 3.650 ;
        RECT 52.665 2.670 52.925 3.650 ;
        RECT 52.850 1.850 53.760 2.070 ;
        RECT 47.565 0.650 47.825 1.200 ;
        RECT 49.605 0.650 49.865 1.200 ;
        RECT 52.665 0.650 52.925 1.200 ;
      LAYER Metal2 ;
        RECT 52.895 5.880 53.095 5.925 ;
        RECT 52.850 5.680 53.140 5.880 ;
        RECT 52.895 3.650 53.095 5.680 ;
        RECT 47.595 3.605 47.795 3.650 ;
        RECT 49.635 3.605 49.835 3.650 ;
        RECT 52.695 3.605 53.095 3.650 ;
        RECT 47.595 3.405 53.095 3.605 ;
        RECT 47.595 0.910 47.795 3.405 ;
        RECT 49.635 0.910 49.835 3.405 ;
        RECT 52.695 3.360 53.095 3.405 ;
        RECT 52.895 2.060 53.095 3.360 ;
        RECT 52.850 1.860 53.140 2.060 ;
        RECT 52.895 1.200 53.095 1.860 ;
        RECT 52.695 0.955 53.095 1.200 ;
        RECT 52.695 0.910 52.895 0.955 ;
    END
  END CO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 2.055 4.300 2.315 5.490 ;
        RECT 4.605 4.300 4.865 5.490 ;
        RECT 5.625 4.300 5.885 5.490 ;
        RECT 8.775 4.300 9.035 5.490 ;
        RECT 11.325 4.300 11.585 5.490 ;
        RECT 12.345 4.300 12.605 5.490 ;
        RECT 15.495 4.300 15.755 5.490 ;
        RECT 18.045 4.300 18.305 5.490 ;
        RECT 19.065 4.300 19.325 5.490 ;
        RECT 22.215 4.300 22.475 5.490 ;
        RECT 24.765 4.300 25.025 5.490 ;
        RECT 25.785 4.300 26.045 5.490 ;
        RECT 28.935 4.300 29.195 5.490 ;
        RECT 31.485 4.300 31.745 5.490 ;
        RECT 32.505 4.300 32.765 5.490 ;
        RECT 35.655 4.300 35.915 5.490 ;
        RECT 38.205 4.300 38.465 5.490 ;
        RECT 39.225 4.300 39.485 5.490 ;
        RECT 42.375 4.300 42.635 5.490 ;
        RECT 44.925 4.300 45.185 5.490 ;
        RECT 45.945 4.300 46.205 5.490 ;
        RECT 49.095 4.300 49.355 5.490 ;
        RECT 51.645 4.300 51.905 5.490 ;
        RECT 52.665 4.300 52.925 5.490 ;
        RECT 0.000 3.860 53.760 4.300 ;
        RECT 1.545 2.670 1.805 3.860 ;
        RECT 3.585 2.670 3.845 3.860 ;
        RECT 4.605 2.670 4.865 3.860 ;
        RECT 8.265 2.670 8.525 3.860 ;
        RECT 10.305 2.670 10.565 3.860 ;
        RECT 11.325 2.670 11.585 3.860 ;
        RECT 14.985 2.670 15.245 3.860 ;
        RECT 17.025 2.670 17.285 3.860 ;
        RECT 18.045 2.670 18.305 3.860 ;
        RECT 21.705 2.670 21.965 3.860 ;
        RECT 23.745 2.670 24.005 3.860 ;
        RECT 24.765 2.670 25.025 3.860 ;
        RECT 28.425 2.670 28.685 3.860 ;
        RECT 30.465 2.670 30.725 3.860 ;
        RECT 31.485 2.670 31.745 3.860 ;
        RECT 35.145 2.670 35.405 3.860 ;
        RECT 37.185 2.670 37.445 3.860 ;
        RECT 38.205 2.670 38.465 3.860 ;
        RECT 41.865 2.670 42.125 3.860 ;
        RECT 43.905 2.670 44.165 3.860 ;
        RECT 44.925 2.670 45.185 3.860 ;
        RECT 48.585 2.670 48.845 3.860 ;
        RECT 50.625 2.670 50.885 3.860 ;
        RECT 51.645 2.670 51.905 3.860 ;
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
        RECT 2.055 6.910 2.315 7.720 ;
        RECT 4.605 6.910 4.865 7.720 ;
        RECT 5.625 6.910 5.885 7.720 ;
        RECT 8.775 6.910 9.035 7.720 ;
        RECT 11.325 6.910 11.585 7.720 ;
        RECT 12.345 6.910 12.605 7.720 ;
        RECT 15.495 6.910 15.755 7.720 ;
        RECT 18.045 6.910 18.305 7.720 ;
        RECT 19.065 6.910 19.325 7.720 ;
        RECT 22.215 6.910 22.475 7.720 ;
        RECT 24.765 6.910 25.025 7.720 ;
        RECT 25.785 6.910 26.045 7.720 ;
        RECT 28.935 6.910 29.195 7.720 ;
        RECT 31.485 6.910 31.745 7.720 ;
        RECT 32.505 6.910 32.765 7.720 ;
        RECT 35.655 6.910 35.915 7.720 ;
        RECT 38.205 6.910 38.465 7.720 ;
        RECT 39.225 6.910 39.485 7.720 ;
        RECT 42.375 6.910 42.635 7.720 ;
        RECT 44.925 6.910 45.185 7.720 ;
        RECT 45.945 6.910 46.205 7.720 ;
        RECT 49.095 6.910 49.355 7.720 ;
        RECT 51.645 6.910 51.905 7.720 ;
        RECT 52.665 6.910 52.925 7.720 ;
        RECT 1.545 0.440 1.805 1.200 ;
        RECT 3.585 0.440 3.845 1.200 ;
        RECT 4.605 0.440 4.865 1.200 ;
        RECT 8.265 0.440 8.525 1.200 ;
        RECT 10.305 0.440 10.565 1.200 ;
        RECT 11.325 0.440 11.585 1.200 ;
        RECT 14.985 0.440 15.245 1.200 ;
        RECT 17.025 0.440 17.285 1.200 ;
        RECT 18.045 0.440 18.305 1.200 ;
        RECT 21.705 0.440 21.965 1.200 ;
        RECT 23.745 0.440 24.005 1.200 ;
        RECT 24.765 0.440 25.025 1.200 ;
        RECT 28.425 0.440 28.685 1.200 ;
        RECT 30.465 0.440 30.725 1.200 ;
        RECT 31.485 0.440 31.745 1.200 ;
        RECT 35.145 0.440 35.405 1.200 ;
        RECT 37.185 0.440 37.445 1.200 ;
        RECT 38.205 0.440 38.465 1.200 ;
        RECT 41.865 0.440 42.125 1.200 ;
        RECT 43.905 0.440 44.165 1.200 ;
        RECT 44.925 0.440 45.185 1.200 ;
        RECT 48.585 0.440 48.845 1.200 ;
        RECT 50.625 0.440 50.885 1.200 ;
        RECT 51.645 0.440 51.905 1.200 ;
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
        RECT 2.565 6.910 2.825 7.510 ;
        RECT 3.075 6.910 3.335 7.510 ;
        RECT 4.095 6.910 4.355 7.510 ;
        RECT 5.115 6.910 5.375 7.510 ;
        RECT 9.285 6.910 9.545 7.510 ;
        RECT 9.795 6.910 10.055 7.510 ;
        RECT 10.815 6.910 11.075 7.510 ;
        RECT 11.835 6.910 12.095 7.510 ;
        RECT 16.005 6.910 16.265 7.510 ;
        RECT 16.515 6.910 16.775 7.510 ;
        RECT 17.535 6.910 17.795 7.510 ;
        RECT 18.555 6.910 18.815 7.510 ;
        RECT 22.725 6.910 22.985 7.510 ;
        RECT 23.235 6.910 23.495 7.510 ;
        RECT 24.255 6.910 24.515 7.510 ;
        RECT 25.275 6.910 25.535 7.510 ;
        RECT 29.445 6.910 29.705 7.510 ;
        RECT 29.955 6.910 30.215 7.510 ;
        RECT 30.975 6.910 31.235 7.510 ;
        RECT 31.995 6.910 32.255 7.510 ;
        RECT 36.165 6.910 36.425 7.510 ;
        RECT 36.675 6.910 36.935 7.510 ;
        RECT 37.695 6.910 37.955 7.510 ;
        RECT 38.715 6.910 38.975 7.510 ;
        RECT 42.885 6.910 43.145 7.510 ;
        RECT 43.395 6.910 43.655 7.510 ;
        RECT 44.415 6.910 44.675 7.510 ;
        RECT 45.435 6.910 45.695 7.510 ;
        RECT 49.605 6.910 49.865 7.510 ;
        RECT 50.115 6.910 50.375 7.510 ;
        RECT 51.135 6.910 51.395 7.510 ;
        RECT 52.155 6.910 52.415 7.510 ;
        RECT 3.840 5.670 6.100 5.890 ;
        RECT 10.560 5.670 12.820 5.890 ;
        RECT 17.280 5.670 19.540 5.890 ;
        RECT 24.000 5.670 26.260 5.890 ;
        RECT 30.720 5.670 32.980 5.890 ;
        RECT 37.440 5.670 39.700 5.890 ;
        RECT 44.160 5.670 46.420 5.890 ;
        RECT 2.565 4.510 2.825 5.490 ;
        RECT 3.075 4.510 3.335 5.490 ;
        RECT 4.095 4.510 4.355 5.490 ;
        RECT 5.115 4.510 5.375 5.490 ;
        RECT 9.285 4.510 9.545 5.490 ;
        RECT 9.795 4.510 10.055 5.490 ;
        RECT 10.815 4.510 11.075 5.490 ;
        RECT 11.835 4.510 12.095 5.490 ;
        RECT 16.005 4.510 16.265 5.490 ;
        RECT 16.515 4.510 16.775 5.490 ;
        RECT 17.535 4.510 17.795 5.490 ;
        RECT 18.555 4.510 18.815 5.490 ;
        RECT 22.725 4.510 22.985 5.490 ;
        RECT 23.235 4.510 23.495 5.490 ;
        RECT 24.255 4.510 24.515 5.490 ;
        RECT 25.275 4.510 25.535 5.490 ;
        RECT 29.445 4.510 29.705 5.490 ;
        RECT 29.955 4.510 30.215 5.490 ;
        RECT 30.975 4.510 31.235 5.490 ;
        RECT 31.995 4.510 32.255 5.490 ;
        RECT 36.165 4.510 36.425 5.490 ;
        RECT 36.675 4.510 36.935 5.490 ;
        RECT 37.695 4.510 37.955 5.490 ;
        RECT 38.715 4.510 38.975 5.490 ;
        RECT 42.885 4.510 43.145 5.490 ;
        RECT 43.395 4.510 43.655 5.490 ;
        RECT 44.415 4.510 44.675 5.490 ;
        RECT 45.435 4.510 45.695 5.490 ;
        RECT 49.605 4.510 49.865 5.490 ;
        RECT 50.115 4.510 50.375 5.490 ;
        RECT 51.135 4.510 51.395 5.490 ;
        RECT 52.155 4.510 52.415 5.490 ;
        RECT 0.525 2.670 0.785 3.650 ;
        RECT 1.035 2.670 1.295 3.650 ;
        RECT 2.055 2.670 2.315 3.650 ;
        RECT 2.565 2.670 2.825 3.650 ;
        RECT 3.075 2.670 3.335 3.650 ;
        RECT 4.095 2.670 4.355 3.650 ;
        RECT 5.115 2.670 5.375 3.650 ;
        RECT 5.625 2.670 5.885 3.650 ;
        RECT 7.245 2.670 7.505 3.650 ;
        RECT 7.755 2.670 8.015 3.650 ;
        RECT 8.775 2.670 9.035 3.650 ;
        RECT 9.285 2.670 9.545 3.650 ;
        RECT 9.795 2.670 10.055 3.650 ;
        RECT 10.815 2.670 11.075 3.650 ;
        RECT 11.835 2.670 12.095 3.650 ;
        RECT 12.345 2.670 12.605 3.650 ;
        RECT 13.965 2.670 14.225 3.650 ;
        RECT 14.475 2.670 14.735 3.650 ;
        RECT 15.495 2.670 15.755 3.650 ;
        RECT 16.005 2.670 16.265 3.650 ;
        RECT 16.515 2.670 16.775 3.650 ;
        RECT 17.535 2.670 17.795 3.650 ;
        RECT 18.555 2.670 18.815 3.650 ;
        RECT 19.065 2.670 19.325 3.650 ;
        RECT 20.685 2.670 20.945 3.650 ;
        RECT 21.195 2.670 21.455 3.650 ;
        RECT 22.215 2.670 22.475 3.650 ;
        RECT 22.725 2.670 22.985 3.650 ;
        RECT 23.235 2.670 23.495 3.650 ;
        RECT 24.255 2.670 24.515 3.650 ;
        RECT 25.275 2.670 25.535 3.650 ;
        RECT 25.785 2.670 26.045 3.650 ;
        RECT 27.405 2.670 27.665 3.650 ;
        RECT 27.915 2.670 28.175 3.650 ;
        RECT 28.935 2.670 29.195 3.650 ;
        RECT 29.445 2.670 29.705 3.650 ;
        RECT 29.955 2.670 30.215 3.650 ;
        RECT 30.975 2.670 31.235 3.650 ;
        RECT 31.995 2.670 32.255 3.650 ;
        RECT 32.505 2.670 32.765 3.650 ;
        RECT 34.125 2.670 34.385 3.650 ;
        RECT 34.635 2.670 34.895 3.650 ;
        RECT 35.655 2.670 35.915 3.650 ;
        RECT 36.165 2.670 36.425 3.650 ;
        RECT 36.675 2.670 36.935 3.650 ;
        RECT 37.695 2.670 37.955 3.650 ;
        RECT 38.715 2.670 38.975 3.650 ;
        RECT 39.225 2.670 39.485 3.650 ;
        RECT 40.845 2.670 41.105 3.650 ;
        RECT 41.355 2.670 41.615 3.650 ;
        RECT 42.375 2.670 42.635 3.650 ;
        RECT 42.885 2.670 43.145 3.650 ;
        RECT 43.395 2.670 43.655 3.650 ;
        RECT 44.415 2.670 44.675 3.650 ;
        RECT 45.435 2.670 45.695 3.650 ;
        RECT 45.945 2.670 46.205 3.650 ;
        RECT 48.075 2.670 48.335 3.650 ;
        RECT 49.095 2.670 49.355 3.650 ;
        RECT 50.115 2.670 50.375 3.650 ;
        RECT 51.135 2.670 51.395 3.650 ;
        RECT 52.155 2.670 52.415 3.650 ;
        RECT 5.810 1.850 12.350 2.070 ;
        RECT 12.530 1.850 19.070 2.070 ;
        RECT 19.250 1.850 25.790 2.070 ;
        RECT 25.970 1.850 32.510 2.070 ;
        RECT 32.690 1.850 39.230 2.070 ;
        RECT 39.410 1.850 45.950 2.070 ;
        RECT 46.130 1.850 52.670 2.070 ;
        RECT 0.525 0.650 0.785 1.200 ;
        RECT 1.035 0.650 1.295 1.200 ;
        RECT 2.055 0.650 2.315 1.200 ;
        RECT 2.565 0.650 2.825 1.200 ;
        RECT 3.075 0.650 3.335 1.200 ;
        RECT 4.095 0.650 4.355 1.200 ;
        RECT 5.115 0.650 5.375 1.200 ;
        RECT 5.625 0.650 5.885 1.200 ;
        RECT 7.245 0.650 7.505 1.200 ;
        RECT 7.755 0.650 8.015 1.200 ;
        RECT 8.775 0.650 9.035 1.200 ;
        RECT 9.285 0.650 9.545 1.200 ;
        RECT 9.795 0.650 10.055 1.200 ;
        RECT 10.815 0.650 11.075 1.200 ;
        RECT 11.835 0.650 12.095 1.200 ;
        RECT 12.345 0.650 12.605 1.200 ;
        RECT 13.965 0.650 14.225 1.200 ;
        RECT 14.475 0.650 14.735 1.200 ;
        RECT 15.495 0.650 15.755 1.200 ;
        RECT 16.005 0.650 16.265 1.200 ;
        RECT 16.515 0.650 16.775 1.200 ;
        RECT 17.535 0.650 17.795 1.200 ;
        RECT 18.555 0.650 18.815 1.200 ;
        RECT 19.065 0.650 19.325 1.200 ;
        RECT 20.685 0.650 20.945 1.200 ;
        RECT 21.195 0.650 21.455 1.200 ;
        RECT 22.215 0.650 22.475 1.200 ;
        RECT 22.725 0.650 22.985 1.200 ;
        RECT 23.235 0.650 23.495 1.200 ;
        RECT 24.255 0.650 24.515 1.200 ;
        RECT 25.275 0.650 25.535 1.200 ;
        RECT 25.785 0.650 26.045 1.200 ;
        RECT 27.405 0.650 27.665 1.200 ;
        RECT 27.915 0.650 28.175 1.200 ;
        RECT 28.935 0.650 29.195 1.200 ;
        RECT 29.445 0.650 29.705 1.200 ;
        RECT 29.955 0.650 30.215 1.200 ;
        RECT 30.975 0.650 31.235 1.200 ;
        RECT 31.995 0.650 32.255 1.200 ;
        RECT 32.505 0.650 32.765 1.200 ;
        RECT 34.125 0.650 34.385 1.200 ;
        RECT 34.635 0.650 34.895 1.200 ;
        RECT 35.655 0.650 35.915 1.200 ;
        RECT 36.165 0.650 36.425 1.200 ;
        RECT 36.675 0.650 36.935 1.200 ;
        RECT 37.695 0.650 37.955 1.200 ;
        RECT 38.715 0.650 38.975 1.200 ;
        RECT 39.225 0.650 39.485 1.200 ;
        RECT 40.845 0.650 41.105 1.200 ;
        RECT 41.355 0.650 41.615 1.200 ;
        RECT 42.375 0.650 42.635 1.200 ;
        RECT 42.885 0.650 43.145 1.200 ;
        RECT 43.395 0.650 43.655 1.200 ;
        RECT 44.415 0.650 44.675 1.200 ;
        RECT 45.435 0.650 45.695 1.200 ;
        RECT 45.945 0.650 46.205 1.200 ;
        RECT 48.075 0.650 48.335 1.200 ;
        RECT 49.095 0.650 49.355 1.200 ;
        RECT 50.115 0.650 50.375 1.200 ;
        RECT 51.135 0.650 51.395 1.200 ;
        RECT 52.155 0.650 52.415 1.200 ;
      LAYER Metal2 ;
        RECT 4.125 7.310 4.325 7.355 ;
        RECT 5.145 7.310 5.345 7.355 ;
        RECT 4.125 7.110 5.345 7.310 ;
        RECT 4.125 7.065 4.325 7.110 ;
        RECT 5.145 7.065 5.345 7.110 ;
        RECT 10.845 7.310 11.045 7.355 ;
        RECT 11.865 7.310 12.065 7.355 ;
        RECT 10.845 7.110 12.065 7.310 ;
        RECT 10.845 7.065 11.045 7.110 ;
        RECT 11.865 7.065 12.065 7.110 ;
        RECT 17.565 7.310 17.765 7.355 ;
        RECT 18.585 7.310 18.785 7.355 ;
        RECT 17.565 7.110 18.785 7.310 ;
        RECT 17.565 7.065 17.765 7.110 ;
        RECT 18.585 7.065 18.785 7.110 ;
        RECT 24.285 7.310 24.485 7.355 ;
        RECT 25.305 7.310 25.505 7.355 ;
        RECT 24.285 7.110 25.505 7.310 ;
        RECT 24.285 7.065 24.485 7.110 ;
        RECT 25.305 7.065 25.505 7.110 ;
        RECT 31.005 7.310 31.205 7.355 ;
        RECT 32.025 7.310 32.225 7.355 ;
        RECT 31.005 7.110 32.225 7.310 ;
        RECT 31.005 7.065 31.205 7.110 ;
        RECT 32.025 7.065 32.225 7.110 ;
        RECT 37.725 7.310 37.925 7.355 ;
        RECT 38.745 7.310 38.945 7.355 ;
        RECT 37.725 7.110 38.945 7.310 ;
        RECT 37.725 7.065 37.925 7.110 ;
        RECT 38.745 7.065 38.945 7.110 ;
        RECT 44.445 7.310 44.645 7.355 ;
        RECT 45.465 7.310 45.665 7.355 ;
        RECT 44.445 7.110 45.665 7.310 ;
        RECT 44.445 7.065 44.645 7.110 ;
        RECT 45.465 7.065 45.665 7.110 ;
        RECT 51.165 7.310 51.365 7.355 ;
        RECT 52.185 7.310 52.385 7.355 ;
        RECT 51.165 7.110 52.385 7.310 ;
        RECT 51.165 7.065 51.365 7.110 ;
        RECT 52.185 7.065 52.385 7.110 ;
        RECT 5.855 5.880 6.055 5.925 ;
        RECT 12.575 5.880 12.775 5.925 ;
        RECT 19.295 5.880 19.495 5.925 ;
        RECT 26.015 5.880 26.215 5.925 ;
        RECT 32.735 5.880 32.935 5.925 ;
        RECT 39.455 5.880 39.655 5.925 ;
        RECT 46.175 5.880 46.375 5.925 ;
        RECT 5.810 5.680 6.100 5.880 ;
        RECT 12.530 5.680 12.820 5.880 ;
        RECT 19.250 5.680 19.540 5.880 ;
        RECT 25.970 5.680 26.260 5.880 ;
        RECT 32.690 5.680 32.980 5.880 ;
        RECT 39.410 5.680 39.700 5.880 ;
        RECT 46.130 5.680 46.420 5.880 ;
        RECT 4.125 5.100 4.325 5.145 ;
        RECT 5.145 5.100 5.345 5.145 ;
        RECT 4.125 4.900 5.345 5.100 ;
        RECT 4.125 4.855 4.325 4.900 ;
        RECT 5.145 4.855 5.345 4.900 ;
        RECT 5.855 3.650 6.055 5.680 ;
        RECT 10.845 5.100 11.045 5.145 ;
        RECT 11.865 5.100 12.065 5.145 ;
        RECT 10.845 4.900 12.065 5.100 ;
        RECT 10.845 4.855 11.045 4.900 ;
        RECT 11.865 4.855 12.065 4.900 ;
        RECT 12.575 3.650 12.775 5.680 ;
        RECT 17.565 5.100 17.765 5.145 ;
        RECT 18.585 5.100 18.785 5.145 ;
        RECT 17.565 4.900 18.785 5.100 ;
        RECT 17.565 4.855 17.765 4.900 ;
        RECT 18.585 4.855 18.785 4.900 ;
        RECT 19.295 3.650 19.495 5.680 ;
        RECT 24.285 5.100 24.485 5.145 ;
        RECT 25.305 5.100 25.505 5.145 ;
        RECT 24.285 4.900 25.505 5.100 ;
        RECT 24.285 4.855 24.485 4.900 ;
        RECT 25.305 4.855 25.505 4.900 ;
        RECT 26.015 3.650 26.215 5.680 ;
        RECT 31.005 5.100 31.205 5.145 ;
        RECT 32.025 5.100 32.225 5.145 ;
        RECT 31.005 4.900 32.225 5.100 ;
        RECT 31.005 4.855 31.205 4.900 ;
        RECT 32.025 4.855 32.225 4.900 ;
        RECT 32.735 3.650 32.935 5.680 ;
        RECT 37.725 5.100 37.925 5.145 ;
        RECT 38.745 5.100 38.945 5.145 ;
        RECT 37.725 4.900 38.945 5.100 ;
        RECT 37.725 4.855 37.925 4.900 ;
        RECT 38.745 4.855 38.945 4.900 ;
        RECT 39.455 3.650 39.655 5.680 ;
        RECT 44.445 5.100 44.645 5.145 ;
        RECT 45.465 5.100 45.665 5.145 ;
        RECT 44.445 4.900 45.665 5.100 ;
        RECT 44.445 4.855 44.645 4.900 ;
        RECT 45.465 4.855 45.665 4.900 ;
        RECT 46.175 3.650 46.375 5.680 ;
        RECT 51.165 5.100 51.365 5.145 ;
        RECT 52.185 5.100 52.385 5.145 ;
        RECT 51.165 4.900 52.385 5.100 ;
        RECT 51.165 4.855 51.365 4.900 ;
        RECT 52.185 4.855 52.385 4.900 ;
        RECT 0.555 3.605 0.755 3.650 ;
        RECT 2.595 3.605 2.795 3.650 ;
        RECT 5.655 3.605 6.055 3.650 ;
        RECT 0.555 3.405 6.055 3.605 ;
        RECT 0.555 0.910 0.755 3.405 ;
        RECT 1.065 2.915 1.265 2.960 ;
        RECT 2.085 2.915 2.285 2.960 ;
        RECT 1.065 2.715 2.285 2.915 ;
        RECT 1.065 2.670 1.265 2.715 ;
        RECT 2.085 2.670 2.285 2.715 ;
        RECT 1.065 1.025 1.265 1.070 ;
        RECT 2.085 1.025 2.285 1.070 ;
        RECT 1.065 0.825 2.285 1.025 ;
        RECT 2.595 0.910 2.795 3.405 ;
        RECT 5.655 3.360 6.055 3.405 ;
        RECT 3.105 2.915 3.305 2.960 ;
        RECT 4.125 2.915 4.325 2.960 ;
        RECT 5.145 2.915 5.345 2.960 ;
        RECT 3.105 2.715 5.345 2.915 ;
        RECT 3.105 2.670 3.305 2.715 ;
        RECT 4.125 2.670 4.325 2.715 ;
        RECT 5.145 2.670 5.345 2.715 ;
        RECT 5.855 2.060 6.055 3.360 ;
        RECT 7.275 3.605 7.475 3.650 ;
        RECT 9.315 3.605 9.515 3.650 ;
        RECT 12.375 3.605 12.775 3.650 ;
        RECT 7.275 3.405 12.775 3.605 ;
        RECT 5.810 1.860 6.100 2.060 ;
        RECT 5.855 1.200 6.055 1.860 ;
        RECT 3.105 1.025 3.305 1.070 ;
        RECT 4.125 1.025 4.325 1.070 ;
        RECT 5.145 1.025 5.345 1.070 ;
        RECT 1.065 0.780 1.265 0.825 ;
        RECT 2.085 0.780 2.285 0.825 ;
        RECT 3.105 0.825 5.345 1.025 ;
        RECT 5.655 0.955 6.055 1.200 ;
        RECT 5.655 0.910 5.855 0.955 ;
        RECT 7.275 0.910 7.475 3.405 ;
        RECT 7.785 2.915 7.985 2.960 ;
        RECT 8.805 2.915 9.005 2.960 ;
        RECT 7.785 2.715 9.005 2.915 ;
        RECT 7.785 2.670 7.985 2.715 ;
        RECT 8.805 2.670 9.005 2.715 ;
        RECT 7.785 1.025 7.985 1.070 ;
        RECT 8.805 1.025 9.005 1.070 ;
        RECT 3.105 0.780 3.305 0.825 ;
        RECT 4.125 0.780 4.325 0.825 ;
        RECT 5.145 0.780 5.345 0.825 ;
        RECT 7.785 0.825 9.005 1.025 ;
        RECT 9.315 0.910 9.515 3.405 ;
        RECT 12.375 3.360 12.775 3.405 ;
        RECT 9.825 2.915 10.025 2.960 ;
        RECT 10.845 2.915 11.045 2.960 ;
        RECT 11.865 2.915 12.065 2.960 ;
        RECT 9.825 2.715 12.065 2.915 ;
        RECT 9.825 2.670 10.025 2.715 ;
        RECT 10.845 2.670 11.045 2.715 ;
        RECT 11.865 2.670 12.065 2.715 ;
        RECT 12.575 2.060 12.775 3.360 ;
        RECT 13.995 3.605 14.195 3.650 ;
        RECT 16.035 3.605 16.235 3.650 ;
        RECT 19.095 3.605 19.495 3.650 ;
        RECT 13.995 3.405 19.495 3.605 ;
        RECT 12.530 1.860 12.820 2.060 ;
        RECT 12.575 1.200 12.775 1.860 ;
        RECT 9.825 1.025 10.025 1.070 ;
        RECT 10.845 1.025 11.045 1.070 ;
        RECT 11.865 1.025 12.065 1.070 ;
        RECT 7.785 0.780 7.985 0.825 ;
        RECT 8.805 0.780 9.005 0.825 ;
        RECT 9.825 0.825 12.065 1.025 ;
        RECT 12.375 0.955 12.775 1.200 ;
        RECT 12.375 0.910 12.575 0.955 ;
        RECT 13.995 0.910 14.195 3.405 ;
        RECT 14.505 2.915 14.705 2.960 ;
        RECT 15.525 2.915 15.725 2.960 ;
        RECT 14.505 2.715 15.725 2.915 ;
        RECT 14.505 2.670 14.705 2.715 ;
        RECT 15.525 2.670 15.725 2.715 ;
        RECT 14.505 1.025 14.705 1.070 ;
        RECT 15.525 1.025 15.725 1.070 ;
        RECT 9.825 0.780 10.025 0.825 ;
        RECT 10.845 0.780 11.045 0.825 ;
        RECT 11.865 0.780 12.065 0.825 ;
        RECT 14.505 0.825 15.725 1.025 ;
        RECT 16.035 0.910 16.235 3.405 ;
        RECT 19.095 3.360 19.495 3.405 ;
        RECT 16.545 2.915 16.745 2.960 ;
        RECT 17.565 2.915 17.765 2.960 ;
        RECT 18.585 2.915 18.785 2.960 ;
        RECT 16.545 2.715 18.785 2.915 ;
        RECT 16.545 2.670 16.745 2.715 ;
        RECT 17.565 2.670 17.765 2.715 ;
        RECT 18.585 2.670 18.785 2.715 ;
        RECT 19.295 2.060 19.495 3.360 ;
        RECT 20.715 3.605 20.915 3.650 ;
        RECT 22.755 3.605 22.955 3.650 ;
        RECT 25.815 3.605 26.215 3.650 ;
        RECT 20.715 3.405 26.215 3.605 ;
        RECT 19.250 1.860 19.540 2.060 ;
        RECT 19.295 1.200 19.495 1.860 ;
        RECT 16.545 1.025 16.745 1.070 ;
        RECT 17.565 1.025 17.765 1.070 ;
        RECT 18.585 1.025 18.785 1.070 ;
        RECT 14.505 0.780 14.705 0.825 ;
        RECT 15.525 0.780 15.725 0.825 ;
        RECT 16.545 0.825 18.785 1.025 ;
        RECT 19.095 0.955 19.495 1.200 ;
        RECT 19.095 0.910 19.295 0.955 ;
        RECT 20.715 0.910 20.915 3.405 ;
        RECT 21.225 2.915 21.425 2.960 ;
        RECT 22.245 2.915 22.445 2.960 ;
        RECT 21.225 2.715 22.445 2.915 ;
        RECT 21.225 2.670 21.425 2.715 ;
        RECT 22.245 2.670 22.445 2.715 ;
        RECT 21.225 1.025 21.425 1.070 ;
        RECT 22.245 1.025 22.445 1.070 ;
        RECT 16.545 0.780 16.745 0.825 ;
        RECT 17.565 0.780 17.765 0.825 ;
        RECT 18.585 0.780 18.785 0.825 ;
        RECT 21.225 0.825 22.445 1.025 ;
        RECT 22.755 0.910 22.955 3.405 ;
        RECT 25.815 3.360 26.215 3.405 ;
        RECT 23.265 2.915 23.465 2.960 ;
        RECT 24.285 2.915 24.485 2.960 ;
        RECT 25.305 2.915 25.505 2.960 ;
        RECT 23.265 2.715 25.505 2.915 ;
        RECT 23.265 2.670 23.465 2.715 ;
        RECT 24.285 2.670 24.485 2.715 ;
        RECT 25.305 2.670 25.505 2.715 ;
        RECT 26.015 2.060 26.215 3.360 ;
        RECT 27.435 3.605 27.635 3.650 ;
        RECT 29.475 3.605 29.675 3.650 ;
        RECT 32.535 3.605 32.935 3.650 ;
        RECT 27.435 3.405 32.935 3.605 ;
        RECT 25.970 1.860 26.260 2.060 ;
        RECT 26.015 1.200 26.215 1.860 ;
        RECT 23.265 1.025 23.465 1.070 ;
        RECT 24.285 1.025 24.485 1.070 ;
        RECT 25.305 1.025 25.505 1.070 ;
        RECT 21.225 0.780 21.425 0.825 ;
        RECT 22.245 0.780 22.445 0.825 ;
        RECT 23.265 0.825 25.505 1.025 ;
        RECT 25.815 0.955 26.215 1.200 ;
        RECT 25.815 0.910 26.015 0.955 ;
        RECT 27.435 0.910 27.635 3.405 ;
        RECT 27.945 2.915 28.145 2.960 ;
        RECT 28.965 2.915 29.165 2.960 ;
        RECT 27.945 2.715 29.165 2.915 ;
        RECT 27.945 2.670 28.145 2.715 ;
        RECT 28.965 2.670 29.165 2.715 ;
        RECT 27.945 1.025 28.145 1.070 ;
        RECT 28.965 1.025 29.165 1.070 ;
        RECT 23.265 0.780 23.465 0.825 ;
        RECT 24.285 0.780 24.485 0.825 ;
        RECT 25.305 0.780 25.505 0.825 ;
        RECT 27.945 0.825 29.165 1.025 ;
        RECT 29.475 0.910 29.675 3.405 ;
        RECT 32.535 3.360 32.935 3.405 ;
        RECT 29.985 2.915 30.185 2.960 ;
        RECT 31.005 2.915 31.205 2.960 ;
        RECT 32.025 2.915 32.225 2.960 ;
        RECT 29.985 2.715 32.225 2.915 ;
        RECT 29.985 2.670 30.185 2.715 ;
        RECT 31.005 2.670 31.205 2.715 ;
        RECT 32.025 2.670 32.225 2.715 ;
        RECT 32.735 2.060 32.935 3.360 ;
        RECT 34.155 3.605 34.355 3.650 ;
        RECT 36.195 3.605 36.395 3.650 ;
        RECT 39.255 3.605 39.655 3.650 ;
        RECT 34.155 3.405 39.655 3.605 ;
        RECT 32.690 1.860 32.980 2.060 ;
        RECT 32.735 1.200 32.935 1.860 ;
        RECT 29.985 1.025 30.185 1.070 ;
        RECT 31.005 1.025 31.205 1.070 ;
        RECT 32.025 1.025 32.225 1.070 ;
        RECT 27.945 0.780 28.145 0.825 ;
        RECT 28.965 0.780 29.165 0.825 ;
        RECT 29.985 0.825 32.225 1.025 ;
        RECT 32.535 0.955 32.935 1.200 ;
        RECT 32.535 0.910 32.735 0.955 ;
        RECT 34.155 0.910 34.355 3.405 ;
        RECT 34.665 2.915 34.865 2.960 ;
        RECT 35.685 2.915 35.885 2.960 ;
        RECT 34.665 2.715 35.885 2.915 ;
        RECT 34.665 2.670 34.865 2.715 ;
        RECT 35.685 2.670 35.885 2.715 ;
        RECT 34.665 1.025 34.865 1.070 ;
        RECT 35.685 1.025 35.885 1.070 ;
        RECT 29.985 0.780 30.185 0.825 ;
        RECT 31.005 0.780 31.205 0.825 ;
        RECT 32.025 0.780 32.225 0.825 ;
        RECT 34.665 0.825 35.885 1.025 ;
        RECT 36.195 0.910 36.395 3.405 ;
        RECT 39.255 3.360 39.655 3.405 ;
        RECT 36.705 2.915 36.905 2.960 ;
        RECT 37.725 2.915 37.925 2.960 ;
        RECT 38.745 2.915 38.945 2.960 ;
        RECT 36.705 2.715 38.945 2.915 ;
        RECT 36.705 2.670 36.905 2.715 ;
        RECT 37.725 2.670 37.925 2.715 ;
        RECT 38.745 2.670 38.945 2.715 ;
        RECT 39.455 2.060 39.655 3.360 ;
        RECT 40.875 3.605 41.075 3.650 ;
        RECT 42.915 3.605 43.115 3.650 ;
        RECT 45.975 3.605 46.375 3.650 ;
        RECT 40.875 3.405 46.375 3.605 ;
        RECT 39.410 1.860 39.700 2.060 ;
        RECT 39.455 1.200 39.655 1.860 ;
        RECT 36.705 1.025 36.905 1.070 ;
        RECT 37.725 1.025 37.925 1.070 ;
        RECT 38.745 1.025 38.945 1.070 ;
        RECT 34.665 0.780 34.865 0.825 ;
        RECT 35.685 0.780 35.885 0.825 ;
        RECT 36.705 0.825 38.945 1.025 ;
        RECT 39.255 0.955 39.655 1.200 ;
        RECT 39.255 0.910 39.455 0.955 ;
        RECT 40.875 0.910 41.075 3.405 ;
        RECT 41.385 2.915 41.585 2.960 ;
        RECT 42.405 2.915 42.605 2.960 ;
        RECT 41.385 2.715 42.605 2.915 ;
        RECT 41.385 2.670 41.585 2.715 ;
        RECT 42.405 2.670 42.605 2.715 ;
        RECT 41.385 1.025 41.585 1.070 ;
        RECT 42.405 1.025 42.605 1.070 ;
        RECT 36.705 0.780 36.905 0.825 ;
        RECT 37.725 0.780 37.925 0.825 ;
        RECT 38.745 0.780 38.945 0.825 ;
        RECT 41.385 0.825 42.605 1.025 ;
        RECT 42.915 0.910 43.115 3.405 ;
        RECT 45.975 3.360 46.375 3.405 ;
        RECT 43.425 2.915 43.625 2.960 ;
        RECT 44.445 2.915 44.645 2.960 ;
        RECT 45.465 2.915 45.665 2.960 ;
        RECT 43.425 2.715 45.665 2.915 ;
        RECT 43.425 2.670 43.625 2.715 ;
        RECT 44.445 2.670 44.645 2.715 ;
        RECT 45.465 2.670 45.665 2.715 ;
        RECT 46.175 2.060 46.375 3.360 ;
        RECT 48.105 2.915 48.305 2.960 ;
        RECT 49.125 2.915 49.325 2.960 ;
        RECT 48.105 2.715 49.325 2.915 ;
        RECT 48.105 2.670 48.305 2.715 ;
        RECT 49.125 2.670 49.325 2.715 ;
        RECT 50.145 2.915 50.345 2.960 ;
        RECT 51.165 2.915 51.365 2.960 ;
        RECT 52.185 2.915 52.385 2.960 ;
        RECT 50.145 2.715 52.385 2.915 ;
        RECT 50.145 2.670 50.345 2.715 ;
        RECT 51.165 2.670 51.365 2.715 ;
        RECT 52.185 2.670 52.385 2.715 ;
        RECT 46.130 1.860 46.420 2.060 ;
        RECT 46.175 1.200 46.375 1.860 ;
        RECT 43.425 1.025 43.625 1.070 ;
        RECT 44.445 1.025 44.645 1.070 ;
        RECT 45.465 1.025 45.665 1.070 ;
        RECT 41.385 0.780 41.585 0.825 ;
        RECT 42.405 0.780 42.605 0.825 ;
        RECT 43.425 0.825 45.665 1.025 ;
        RECT 45.975 0.955 46.375 1.200 ;
        RECT 48.105 1.025 48.305 1.070 ;
        RECT 49.125 1.025 49.325 1.070 ;
        RECT 45.975 0.910 46.175 0.955 ;
        RECT 43.425 0.780 43.625 0.825 ;
        RECT 44.445 0.780 44.645 0.825 ;
        RECT 45.465 0.780 45.665 0.825 ;
        RECT 48.105 0.825 49.325 1.025 ;
        RECT 48.105 0.780 48.305 0.825 ;
        RECT 49.125 0.780 49.325 0.825 ;
        RECT 50.145 1.025 50.345 1.070 ;
        RECT 51.165 1.025 51.365 1.070 ;
        RECT 52.185 1.025 52.385 1.070 ;
        RECT 50.145 0.825 52.385 1.025 ;
        RECT 50.145 0.780 50.345 0.825 ;
        RECT 51.165 0.780 51.365 0.825 ;
        RECT 52.185 0.780 52.385 0.825 ;
  END
END icc_add8_mirror
END LIBRARY
