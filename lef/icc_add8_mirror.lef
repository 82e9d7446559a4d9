# Written by layout/lef_magic.tcl from the layout of icc_add8_mirror and layout/template.tcl.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO icc_add8_mirror
  CLASS BLOCK ;
  FOREIGN icc_add8_mirror ;
  ORIGIN 0.000 0.000 ;
  SIZE 49.920 BY 8.160 ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.845 1.430 3.145 1.650 ;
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
        RECT 7.085 1.430 9.385 1.650 ;
      LAYER Metal2 ;
        RECT 7.820 1.640 8.020 2.060 ;
        RECT 7.775 1.440 8.065 1.640 ;
        RECT 7.820 1.340 8.020 1.440 ;
    END
  END AN1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 13.325 1.430 15.625 1.650 ;
      LAYER Metal2 ;
        RECT 14.060 1.640 14.260 2.060 ;
        RECT 14.015 1.440 14.305 1.640 ;
        RECT 14.060 1.340 14.260 1.440 ;
    END
  END A2
  PIN AN3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 19.565 1.430 21.865 1.650 ;
      LAYER Metal2 ;
        RECT 20.300 1.640 20.500 2.060 ;
        RECT 20.255 1.440 20.545 1.640 ;
        RECT 20.300 1.340 20.500 1.440 ;
    END
  END AN3
  PIN A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 25.805 1.430 28.105 1.650 ;
      LAYER Metal2 ;
        RECT 26.540 1.640 26.740 2.060 ;
        RECT 26.495 1.440 26.785 1.640 ;
        RECT 26.540 1.340 26.740 1.440 ;
    END
  END A4
  PIN AN5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 32.045 1.430 34.345 1.650 ;
      LAYER Metal2 ;
        RECT 32.780 1.640 32.980 2.060 ;
        RECT 32.735 1.440 33.025 1.640 ;
        RECT 32.780 1.340 32.980 1.440 ;
    END
  END AN5
  PIN A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 38.285 1.430 40.585 1.650 ;
      LAYER Metal2 ;
        RECT 39.020 1.640 39.220 2.060 ;
        RECT 38.975 1.440 39.265 1.640 ;
        RECT 39.020 1.340 39.220 1.440 ;
    END
  END A6
  PIN AN7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 44.525 1.430 46.825 1.650 ;
      LAYER Metal2 ;
        RECT 45.260 1.640 45.460 2.060 ;
        RECT 45.215 1.440 45.505 1.640 ;
        RECT 45.260 1.340 45.460 1.440 ;
    END
  END AN7
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.355 2.270 3.745 2.490 ;
      LAYER Metal2 ;
        RECT 3.500 2.480 3.700 2.620 ;
        RECT 3.455 2.280 3.745 2.480 ;
        RECT 3.500 1.900 3.700 2.280 ;
    END
  END B0
  PIN BN1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.595 2.270 9.985 2.490 ;
      LAYER Metal2 ;
        RECT 9.740 2.480 9.940 2.620 ;
        RECT 9.695 2.280 9.985 2.480 ;
        RECT 9.740 1.900 9.940 2.280 ;
    END
  END BN1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 13.835 2.270 16.225 2.490 ;
      LAYER Metal2 ;
        RECT 15.980 2.480 16.180 2.620 ;
        RECT 15.935 2.280 16.225 2.480 ;
        RECT 15.980 1.900 16.180 2.280 ;
    END
  END B2
  PIN BN3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 20.075 2.270 22.465 2.490 ;
      LAYER Metal2 ;
        RECT 22.220 2.480 22.420 2.620 ;
        RECT 22.175 2.280 22.465 2.480 ;
        RECT 22.220 1.900 22.420 2.280 ;
    END
  END BN3
  PIN B4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 26.315 2.270 28.705 2.490 ;
      LAYER Metal2 ;
        RECT 28.460 2.480 28.660 2.620 ;
        RECT 28.415 2.280 28.705 2.480 ;
        RECT 28.460 1.900 28.660 2.280 ;
    END
  END B4
  PIN BN5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 32.555 2.270 34.945 2.490 ;
      LAYER Metal2 ;
        RECT 34.700 2.480 34.900 2.620 ;
        RECT 34.655 2.280 34.945 2.480 ;
        RECT 34.700 1.900 34.900 2.280 ;
    END
  END BN5
  PIN B6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 38.795 2.270 41.185 2.490 ;
      LAYER Metal2 ;
        RECT 40.940 2.480 41.140 2.620 ;
        RECT 40.895 2.280 41.185 2.480 ;
        RECT 40.940 1.900 41.140 2.280 ;
    END
  END B6
  PIN BN7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 45.035 2.270 47.425 2.490 ;
      LAYER Metal2 ;
        RECT 47.180 2.480 47.380 2.620 ;
        RECT 47.135 2.280 47.425 2.480 ;
        RECT 47.180 1.900 47.380 2.280 ;
    END
  END BN7
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.865 6.510 4.165 6.730 ;
        RECT 0.000 1.850 2.125 2.070 ;
    END
  END CI
  PIN SN0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.120 6.910 2.380 7.510 ;
        RECT 0.575 5.670 2.395 5.890 ;
        RECT 2.120 4.510 2.380 5.490 ;
      LAYER Metal2 ;
        RECT 0.620 5.880 0.820 6.140 ;
        RECT 2.150 5.880 2.350 7.200 ;
        RECT 0.575 5.680 0.865 5.880 ;
        RECT 2.105 5.680 2.395 5.880 ;
        RECT 0.620 5.420 0.820 5.680 ;
        RECT 2.150 5.200 2.350 5.680 ;
    END
  END SN0
  PIN S1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.360 6.910 8.620 7.510 ;
        RECT 6.815 5.670 8.635 5.890 ;
        RECT 8.360 4.510 8.620 5.490 ;
      LAYER Metal2 ;
        RECT 6.860 5.880 7.060 6.140 ;
        RECT 8.390 5.880 8.590 7.200 ;
        RECT 6.815 5.680 7.105 5.880 ;
        RECT 8.345 5.680 8.635 5.880 ;
        RECT 6.860 5.420 7.060 5.680 ;
        RECT 8.390 5.200 8.590 5.680 ;
    END
  END S1
  PIN SN2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 14.600 6.910 14.860 7.510 ;
        RECT 13.055 5.670 14.875 5.890 ;
        RECT 14.600 4.510 14.860 5.490 ;
      LAYER Metal2 ;
        RECT 13.100 5.880 13.300 6.140 ;
        RECT 14.630 5.880 14.830 7.200 ;
        RECT 13.055 5.680 13.345 5.880 ;
        RECT 14.585 5.680 14.875 5.880 ;
        RECT 13.100 5.420 13.300 5.680 ;
        RECT 14.630 5.200 14.830 5.680 ;
    END
  END SN2
  PIN S3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 20.840 6.910 21.100 7.510 ;
        RECT 19.295 5.670 21.115 5.890 ;
        RECT 20.840 4.510 21.100 5.490 ;
      LAYER Metal2 ;
        RECT 19.340 5.880 19.540 6.140 ;
        RECT 20.870 5.880 21.070 7.200 ;
        RECT 19.295 5.680 19.585 5.880 ;
        RECT 20.825 5.680 21.115 5.880 ;
        RECT 19.340 5.420 19.540 5.680 ;
        RECT 20.870 5.200 21.070 5.680 ;
    END
  END S3
  PIN SN4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 27.080 6.910 27.340 7.510 ;
        RECT 25.535 5.670 27.355 5.890 ;
        RECT 27.080 4.510 27.340 5.490 ;
      LAYER Metal2 ;
        RECT 25.580 5.880 25.780 6.140 ;
        RECT 27.110 5.880 27.310 7.200 ;
        RECT 25.535 5.680 25.825 5.880 ;
        RECT 27.065 5.680 27.355 5.880 ;
        RECT 25.580 5.420 25.780 5.680 ;
        RECT 27.110 5.200 27.310 5.680 ;
    END
  END SN4
  PIN S5
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 33.320 6.910 33.580 7.510 ;
        RECT 31.775 5.670 33.595 5.890 ;
        RECT 33.320 4.510 33.580 5.490 ;
      LAYER Metal2 ;
        RECT 31.820 5.880 32.020 6.140 ;
        RECT 33.350 5.880 33.550 7.200 ;
        RECT 31.775 5.680 32.065 5.880 ;
        RECT 33.305 5.680 33.595 5.880 ;
        RECT 31.820 5.420 32.020 5.680 ;
        RECT 33.350 5.200 33.550 5.680 ;
    END
  END S5
  PIN SN6
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 39.560 6.910 39.820 7.510 ;
        RECT 38.015 5.670 39.835 5.890 ;
        RECT 39.560 4.510 39.820 5.490 ;
      LAYER Metal2 ;
        RECT 38.060 5.880 38.260 6.140 ;
        RECT 39.590 5.880 39.790 7.200 ;
        RECT 38.015 5.680 38.305 5.880 ;
        RECT 39.545 5.680 39.835 5.880 ;
        RECT 38.060 5.420 38.260 5.680 ;
        RECT 39.590 5.200 39.790 5.680 ;
    END
  END SN6
  PIN S7
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 45.800 6.910 46.060 7.510 ;
        RECT 44.255 5.670 46.075 5.890 ;
        RECT 45.800 4.510 46.060 5.490 ;
      LAYER Metal2 ;
        RECT 44.300 5.880 44.500 6.140 ;
        RECT 45.830 5.880 46.030 7.200 ;
        RECT 44.255 5.680 44.545 5.880 ;
        RECT 45.785 5.680 46.075 5.880 ;
        RECT 44.300 5.420 44.500 5.680 ;
        RECT 45.830 5.200 46.030 5.680 ;
    END
  END S7
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 46.055 6.090 48.625 6.310 ;
        RECT 45.800 2.670 46.570 3.650 ;
        RECT 46.040 1.850 49.920 2.070 ;
        RECT 45.800 0.650 46.570 1.250 ;
      LAYER Metal2 ;
        RECT 48.335 6.100 48.625 6.300 ;
        RECT 46.085 2.060 46.285 2.960 ;
        RECT 48.380 2.060 48.580 6.100 ;
        RECT 46.040 1.860 46.330 2.060 ;
        RECT 48.335 1.860 48.625 2.060 ;
        RECT 46.085 0.960 46.285 1.860 ;
    END
  END CO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.590 4.300 0.850 5.490 ;
        RECT 3.140 4.300 3.400 5.490 ;
        RECT 4.160 4.300 4.420 5.490 ;
        RECT 6.830 4.300 7.090 5.490 ;
        RECT 9.380 4.300 9.640 5.490 ;
        RECT 10.400 4.300 10.660 5.490 ;
        RECT 13.070 4.300 13.330 5.490 ;
        RECT 15.620 4.300 15.880 5.490 ;
        RECT 16.640 4.300 16.900 5.490 ;
        RECT 19.310 4.300 19.570 5.490 ;
        RECT 21.860 4.300 22.120 5.490 ;
        RECT 22.880 4.300 23.140 5.490 ;
        RECT 25.550 4.300 25.810 5.490 ;
        RECT 28.100 4.300 28.360 5.490 ;
        RECT 29.120 4.300 29.380 5.490 ;
        RECT 31.790 4.300 32.050 5.490 ;
        RECT 34.340 4.300 34.600 5.490 ;
        RECT 35.360 4.300 35.620 5.490 ;
        RECT 38.030 4.300 38.290 5.490 ;
        RECT 40.580 4.300 40.840 5.490 ;
        RECT 41.600 4.300 41.860 5.490 ;
        RECT 44.270 4.300 44.530 5.490 ;
        RECT 46.820 4.300 47.080 5.490 ;
        RECT 47.840 4.300 48.100 5.490 ;
        RECT 0.000 3.860 49.920 4.300 ;
        RECT 1.100 2.670 1.360 3.860 ;
        RECT 3.650 2.670 3.910 3.860 ;
        RECT 7.340 2.670 7.600 3.860 ;
        RECT 9.890 2.670 10.150 3.860 ;
        RECT 13.580 2.670 13.840 3.860 ;
        RECT 16.130 2.670 16.390 3.860 ;
        RECT 19.820 2.670 20.080 3.860 ;
        RECT 22.370 2.670 22.630 3.860 ;
        RECT 26.060 2.670 26.320 3.860 ;
        RECT 28.610 2.670 28.870 3.860 ;
        RECT 32.300 2.670 32.560 3.860 ;
        RECT 34.850 2.670 35.110 3.860 ;
        RECT 38.540 2.670 38.800 3.860 ;
        RECT 41.090 2.670 41.350 3.860 ;
        RECT 44.780 2.670 45.040 3.860 ;
        RECT 47.330 2.670 47.590 3.860 ;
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
        RECT 0.590 6.910 0.850 7.720 ;
        RECT 3.140 6.910 3.400 7.720 ;
        RECT 4.160 6.910 4.420 7.720 ;
        RECT 6.830 6.910 7.090 7.720 ;
        RECT 9.380 6.910 9.640 7.720 ;
        RECT 10.400 6.910 10.660 7.720 ;
        RECT 13.070 6.910 13.330 7.720 ;
        RECT 15.620 6.910 15.880 7.720 ;
        RECT 16.640 6.910 16.900 7.720 ;
        RECT 19.310 6.910 19.570 7.720 ;
        RECT 21.860 6.910 22.120 7.720 ;
        RECT 22.880 6.910 23.140 7.720 ;
        RECT 25.550 6.910 25.810 7.720 ;
        RECT 28.100 6.910 28.360 7.720 ;
        RECT 29.120 6.910 29.380 7.720 ;
        RECT 31.790 6.910 32.050 7.720 ;
        RECT 34.340 6.910 34.600 7.720 ;
        RECT 35.360 6.910 35.620 7.720 ;
        RECT 38.030 6.910 38.290 7.720 ;
        RECT 40.580 6.910 40.840 7.720 ;
        RECT 41.600 6.910 41.860 7.720 ;
        RECT 44.270 6.910 44.530 7.720 ;
        RECT 46.820 6.910 47.080 7.720 ;
        RECT 47.840 6.910 48.100 7.720 ;
        RECT 1.100 0.440 1.360 1.250 ;
        RECT 3.650 0.440 3.910 1.250 ;
        RECT 7.340 0.440 7.600 1.250 ;
        RECT 9.890 0.440 10.150 1.250 ;
        RECT 13.580 0.440 13.840 1.250 ;
        RECT 16.130 0.440 16.390 1.250 ;
        RECT 19.820 0.440 20.080 1.250 ;
        RECT 22.370 0.440 22.630 1.250 ;
        RECT 26.060 0.440 26.320 1.250 ;
        RECT 28.610 0.440 28.870 1.250 ;
        RECT 32.300 0.440 32.560 1.250 ;
        RECT 34.850 0.440 35.110 1.250 ;
        RECT 38.540 0.440 38.800 1.250 ;
        RECT 41.090 0.440 41.350 1.250 ;
        RECT 44.780 0.440 45.040 1.250 ;
        RECT 47.330 0.440 47.590 1.250 ;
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
        RECT 1.100 6.910 1.360 7.510 ;
        RECT 1.610 6.910 1.870 7.510 ;
        RECT 2.630 6.910 2.890 7.510 ;
        RECT 3.650 6.910 3.910 7.510 ;
        RECT 7.340 6.910 7.600 7.510 ;
        RECT 7.850 6.910 8.110 7.510 ;
        RECT 8.870 6.910 9.130 7.510 ;
        RECT 9.890 6.910 10.150 7.510 ;
        RECT 13.580 6.910 13.840 7.510 ;
        RECT 14.090 6.910 14.350 7.510 ;
        RECT 15.110 6.910 15.370 7.510 ;
        RECT 16.130 6.910 16.390 7.510 ;
        RECT 19.820 6.910 20.080 7.510 ;
        RECT 20.330 6.910 20.590 7.510 ;
        RECT 21.350 6.910 21.610 7.510 ;
        RECT 22.370 6.910 22.630 7.510 ;
        RECT 26.060 6.910 26.320 7.510 ;
        RECT 26.570 6.910 26.830 7.510 ;
        RECT 27.590 6.910 27.850 7.510 ;
        RECT 28.610 6.910 28.870 7.510 ;
        RECT 32.300 6.910 32.560 7.510 ;
        RECT 32.810 6.910 33.070 7.510 ;
        RECT 33.830 6.910 34.090 7.510 ;
        RECT 34.850 6.910 35.110 7.510 ;
        RECT 38.540 6.910 38.800 7.510 ;
        RECT 39.050 6.910 39.310 7.510 ;
        RECT 40.070 6.910 40.330 7.510 ;
        RECT 41.090 6.910 41.350 7.510 ;
        RECT 44.780 6.910 45.040 7.510 ;
        RECT 45.290 6.910 45.550 7.510 ;
        RECT 46.310 6.910 46.570 7.510 ;
        RECT 47.330 6.910 47.590 7.510 ;
        RECT 8.105 6.510 10.405 6.730 ;
        RECT 14.345 6.510 16.645 6.730 ;
        RECT 20.585 6.510 22.885 6.730 ;
        RECT 26.825 6.510 29.125 6.730 ;
        RECT 33.065 6.510 35.365 6.730 ;
        RECT 39.305 6.510 41.605 6.730 ;
        RECT 45.545 6.510 47.845 6.730 ;
        RECT 2.375 6.090 4.945 6.310 ;
        RECT 8.615 6.090 11.185 6.310 ;
        RECT 14.855 6.090 17.425 6.310 ;
        RECT 21.095 6.090 23.665 6.310 ;
        RECT 27.335 6.090 29.905 6.310 ;
        RECT 33.575 6.090 36.145 6.310 ;
        RECT 39.815 6.090 42.385 6.310 ;
        RECT 1.100 4.510 1.360 5.490 ;
        RECT 1.610 4.510 1.870 5.490 ;
        RECT 2.630 4.510 2.890 5.490 ;
        RECT 3.650 4.510 3.910 5.490 ;
        RECT 7.340 4.510 7.600 5.490 ;
        RECT 7.850 4.510 8.110 5.490 ;
        RECT 8.870 4.510 9.130 5.490 ;
        RECT 9.890 4.510 10.150 5.490 ;
        RECT 13.580 4.510 13.840 5.490 ;
        RECT 14.090 4.510 14.350 5.490 ;
        RECT 15.110 4.510 15.370 5.490 ;
        RECT 16.130 4.510 16.390 5.490 ;
        RECT 19.820 4.510 20.080 5.490 ;
        RECT 20.330 4.510 20.590 5.490 ;
        RECT 21.350 4.510 21.610 5.490 ;
        RECT 22.370 4.510 22.630 5.490 ;
        RECT 26.060 4.510 26.320 5.490 ;
        RECT 26.570 4.510 26.830 5.490 ;
        RECT 27.590 4.510 27.850 5.490 ;
        RECT 28.610 4.510 28.870 5.490 ;
        RECT 32.300 4.510 32.560 5.490 ;
        RECT 32.810 4.510 33.070 5.490 ;
        RECT 33.830 4.510 34.090 5.490 ;
        RECT 34.850 4.510 35.110 5.490 ;
        RECT 38.540 4.510 38.800 5.490 ;
        RECT 39.050 4.510 39.310 5.490 ;
        RECT 40.070 4.510 40.330 5.490 ;
        RECT 41.090 4.510 41.350 5.490 ;
        RECT 44.780 4.510 45.040 5.490 ;
        RECT 45.290 4.510 45.550 5.490 ;
        RECT 46.310 4.510 46.570 5.490 ;
        RECT 47.330 4.510 47.590 5.490 ;
        RECT 0.590 2.670 0.850 3.650 ;
        RECT 1.610 2.670 1.870 3.650 ;
        RECT 2.120 2.670 2.890 3.650 ;
        RECT 3.140 2.670 3.400 3.650 ;
        RECT 6.830 2.670 7.090 3.650 ;
        RECT 7.850 2.670 8.110 3.650 ;
        RECT 8.360 2.670 9.130 3.650 ;
        RECT 9.380 2.670 9.640 3.650 ;
        RECT 13.070 2.670 13.330 3.650 ;
        RECT 14.090 2.670 14.350 3.650 ;
        RECT 14.600 2.670 15.370 3.650 ;
        RECT 15.620 2.670 15.880 3.650 ;
        RECT 19.310 2.670 19.570 3.650 ;
        RECT 20.330 2.670 20.590 3.650 ;
        RECT 20.840 2.670 21.610 3.650 ;
        RECT 21.860 2.670 22.120 3.650 ;
        RECT 25.550 2.670 25.810 3.650 ;
        RECT 26.570 2.670 26.830 3.650 ;
        RECT 27.080 2.670 27.850 3.650 ;
        RECT 28.100 2.670 28.360 3.650 ;
        RECT 31.790 2.670 32.050 3.650 ;
        RECT 32.810 2.670 33.070 3.650 ;
        RECT 33.320 2.670 34.090 3.650 ;
        RECT 34.340 2.670 34.600 3.650 ;
        RECT 38.030 2.670 38.290 3.650 ;
        RECT 39.050 2.670 39.310 3.650 ;
        RECT 39.560 2.670 40.330 3.650 ;
        RECT 40.580 2.670 40.840 3.650 ;
        RECT 44.270 2.670 44.530 3.650 ;
        RECT 45.290 2.670 45.550 3.650 ;
        RECT 46.820 2.670 47.080 3.650 ;
        RECT 2.360 1.850 8.365 2.070 ;
        RECT 8.600 1.850 14.605 2.070 ;
        RECT 14.840 1.850 20.845 2.070 ;
        RECT 21.080 1.850 27.085 2.070 ;
        RECT 27.320 1.850 33.325 2.070 ;
        RECT 33.560 1.850 39.565 2.070 ;
        RECT 39.800 1.850 45.805 2.070 ;
        RECT 0.590 0.650 0.850 1.250 ;
        RECT 1.610 0.650 1.870 1.250 ;
        RECT 2.120 0.650 2.890 1.250 ;
        RECT 3.140 0.650 3.400 1.250 ;
        RECT 6.830 0.650 7.090 1.250 ;
        RECT 7.850 0.650 8.110 1.250 ;
        RECT 8.360 0.650 9.130 1.250 ;
        RECT 9.380 0.650 9.640 1.250 ;
        RECT 13.070 0.650 13.330 1.250 ;
        RECT 14.090 0.650 14.350 1.250 ;
        RECT 14.600 0.650 15.370 1.250 ;
        RECT 15.620 0.650 15.880 1.250 ;
        RECT 19.310 0.650 19.570 1.250 ;
        RECT 20.330 0.650 20.590 1.250 ;
        RECT 20.840 0.650 21.610 1.250 ;
        RECT 21.860 0.650 22.120 1.250 ;
        RECT 25.550 0.650 25.810 1.250 ;
        RECT 26.570 0.650 26.830 1.250 ;
        RECT 27.080 0.650 27.850 1.250 ;
        RECT 28.100 0.650 28.360 1.250 ;
        RECT 31.790 0.650 32.050 1.250 ;
        RECT 32.810 0.650 33.070 1.250 ;
        RECT 33.320 0.650 34.090 1.250 ;
        RECT 34.340 0.650 34.600 1.250 ;
        RECT 38.030 0.650 38.290 1.250 ;
        RECT 39.050 0.650 39.310 1.250 ;
        RECT 39.560 0.650 40.330 1.250 ;
        RECT 40.580 0.650 40.840 1.250 ;
        RECT 44.270 0.650 44.530 1.250 ;
        RECT 45.290 0.650 45.550 1.250 ;
        RECT 46.820 0.650 47.080 1.250 ;
      LAYER Metal2 ;
        RECT 2.660 7.310 2.860 7.355 ;
        RECT 3.680 7.310 3.880 7.355 ;
        RECT 2.660 7.110 3.880 7.310 ;
        RECT 2.660 7.065 2.860 7.110 ;
        RECT 3.680 7.065 3.880 7.110 ;
        RECT 8.900 7.310 9.100 7.355 ;
        RECT 9.920 7.310 10.120 7.355 ;
        RECT 8.900 7.110 10.120 7.310 ;
        RECT 8.900 7.065 9.100 7.110 ;
        RECT 9.920 7.065 10.120 7.110 ;
        RECT 15.140 7.310 15.340 7.355 ;
        RECT 16.160 7.310 16.360 7.355 ;
        RECT 15.140 7.110 16.360 7.310 ;
        RECT 15.140 7.065 15.340 7.110 ;
        RECT 16.160 7.065 16.360 7.110 ;
        RECT 21.380 7.310 21.580 7.355 ;
        RECT 22.400 7.310 22.600 7.355 ;
        RECT 21.380 7.110 22.600 7.310 ;
        RECT 21.380 7.065 21.580 7.110 ;
        RECT 22.400 7.065 22.600 7.110 ;
        RECT 27.620 7.310 27.820 7.355 ;
        RECT 28.640 7.310 28.840 7.355 ;
        RECT 27.620 7.110 28.840 7.310 ;
        RECT 27.620 7.065 27.820 7.110 ;
        RECT 28.640 7.065 28.840 7.110 ;
        RECT 33.860 7.310 34.060 7.355 ;
        RECT 34.880 7.310 35.080 7.355 ;
        RECT 33.860 7.110 35.080 7.310 ;
        RECT 33.860 7.065 34.060 7.110 ;
        RECT 34.880 7.065 35.080 7.110 ;
        RECT 40.100 7.310 40.300 7.355 ;
        RECT 41.120 7.310 41.320 7.355 ;
        RECT 40.100 7.110 41.320 7.310 ;
        RECT 40.100 7.065 40.300 7.110 ;
        RECT 41.120 7.065 41.320 7.110 ;
        RECT 46.340 7.310 46.540 7.355 ;
        RECT 47.360 7.310 47.560 7.355 ;
        RECT 46.340 7.110 47.560 7.310 ;
        RECT 46.340 7.065 46.540 7.110 ;
        RECT 47.360 7.065 47.560 7.110 ;
        RECT 4.655 6.100 4.945 6.300 ;
        RECT 10.895 6.100 11.185 6.300 ;
        RECT 17.135 6.100 17.425 6.300 ;
        RECT 23.375 6.100 23.665 6.300 ;
        RECT 29.615 6.100 29.905 6.300 ;
        RECT 35.855 6.100 36.145 6.300 ;
        RECT 42.095 6.100 42.385 6.300 ;
        RECT 2.660 5.100 2.860 5.145 ;
        RECT 3.680 5.100 3.880 5.145 ;
        RECT 2.660 4.900 3.880 5.100 ;
        RECT 2.660 4.855 2.860 4.900 ;
        RECT 3.680 4.855 3.880 4.900 ;
        RECT 0.620 3.260 0.820 3.305 ;
        RECT 1.640 3.260 1.840 3.305 ;
        RECT 0.620 3.060 1.840 3.260 ;
        RECT 0.620 3.015 0.820 3.060 ;
        RECT 1.640 3.015 1.840 3.060 ;
        RECT 2.405 2.060 2.605 2.960 ;
        RECT 4.700 2.060 4.900 6.100 ;
        RECT 8.900 5.100 9.100 5.145 ;
        RECT 9.920 5.100 10.120 5.145 ;
        RECT 8.900 4.900 10.120 5.100 ;
        RECT 8.900 4.855 9.100 4.900 ;
        RECT 9.920 4.855 10.120 4.900 ;
        RECT 6.860 3.260 7.060 3.305 ;
        RECT 7.880 3.260 8.080 3.305 ;
        RECT 6.860 3.060 8.080 3.260 ;
        RECT 6.860 3.015 7.060 3.060 ;
        RECT 7.880 3.015 8.080 3.060 ;
        RECT 8.645 2.060 8.845 2.960 ;
        RECT 10.940 2.060 11.140 6.100 ;
        RECT 15.140 5.100 15.340 5.145 ;
        RECT 16.160 5.100 16.360 5.145 ;
        RECT 15.140 4.900 16.360 5.100 ;
        RECT 15.140 4.855 15.340 4.900 ;
        RECT 16.160 4.855 16.360 4.900 ;
        RECT 13.100 3.260 13.300 3.305 ;
        RECT 14.120 3.260 14.320 3.305 ;
        RECT 13.100 3.060 14.320 3.260 ;
        RECT 13.100 3.015 13.300 3.060 ;
        RECT 14.120 3.015 14.320 3.060 ;
        RECT 14.885 2.060 15.085 2.960 ;
        RECT 17.180 2.060 17.380 6.100 ;
        RECT 21.380 5.100 21.580 5.145 ;
        RECT 22.400 5.100 22.600 5.145 ;
        RECT 21.380 4.900 22.600 5.100 ;
        RECT 21.380 4.855 21.580 4.900 ;
        RECT 22.400 4.855 22.600 4.900 ;
        RECT 19.340 3.260 19.540 3.305 ;
        RECT 20.360 3.260 20.560 3.305 ;
        RECT 19.340 3.060 20.560 3.260 ;
        RECT 19.340 3.015 19.540 3.060 ;
        RECT 20.360 3.015 20.560 3.060 ;
        RECT 21.125 2.060 21.325 2.960 ;
        RECT 23.420 2.060 23.620 6.100 ;
        RECT 27.620 5.100 27.820 5.145 ;
        RECT 28.640 5.100 28.840 5.145 ;
        RECT 27.620 4.900 28.840 5.100 ;
        RECT 27.620 4.855 27.820 4.900 ;
        RECT 28.640 4.855 28.840 4.900 ;
        RECT 25.580 3.260 25.780 3.305 ;
        RECT 26.600 3.260 26.800 3.305 ;
        RECT 25.580 3.060 26.800 3.260 ;
        RECT 25.580 3.015 25.780 3.060 ;
        RECT 26.600 3.015 26.800 3.060 ;
        RECT 27.365 2.060 27.565 2.960 ;
        RECT 29.660 2.060 29.860 6.100 ;
        RECT 33.860 5.100 34.060 5.145 ;
        RECT 34.880 5.100 35.080 5.145 ;
        RECT 33.860 4.900 35.080 5.100 ;
        RECT 33.860 4.855 34.060 4.900 ;
        RECT 34.880 4.855 35.080 4.900 ;
        RECT 31.820 3.260 32.020 3.305 ;
        RECT 32.840 3.260 33.040 3.305 ;
        RECT 31.820 3.060 33.040 3.260 ;
        RECT 31.820 3.015 32.020 3.060 ;
        RECT 32.840 3.015 33.040 3.060 ;
        RECT 33.605 2.060 33.805 2.960 ;
        RECT 35.900 2.060 36.100 6.100 ;
        RECT 40.100 5.100 40.300 5.145 ;
        RECT 41.120 5.100 41.320 5.145 ;
        RECT 40.100 4.900 41.320 5.100 ;
        RECT 40.100 4.855 40.300 4.900 ;
        RECT 41.120 4.855 41.320 4.900 ;
        RECT 38.060 3.260 38.260 3.305 ;
        RECT 39.080 3.260 39.280 3.305 ;
        RECT 38.060 3.060 39.280 3.260 ;
        RECT 38.060 3.015 38.260 3.060 ;
        RECT 39.080 3.015 39.280 3.060 ;
        RECT 39.845 2.060 40.045 2.960 ;
        RECT 42.140 2.060 42.340 6.100 ;
        RECT 46.340 5.100 46.540 5.145 ;
        RECT 47.360 5.100 47.560 5.145 ;
        RECT 46.340 4.900 47.560 5.100 ;
        RECT 46.340 4.855 46.540 4.900 ;
        RECT 47.360 4.855 47.560 4.900 ;
        RECT 44.300 3.260 44.500 3.305 ;
        RECT 45.320 3.260 45.520 3.305 ;
        RECT 44.300 3.060 45.520 3.260 ;
        RECT 44.300 3.015 44.500 3.060 ;
        RECT 45.320 3.015 45.520 3.060 ;
        RECT 2.360 1.860 2.650 2.060 ;
        RECT 4.655 1.860 4.945 2.060 ;
        RECT 8.600 1.860 8.890 2.060 ;
        RECT 10.895 1.860 11.185 2.060 ;
        RECT 14.840 1.860 15.130 2.060 ;
        RECT 17.135 1.860 17.425 2.060 ;
        RECT 21.080 1.860 21.370 2.060 ;
        RECT 23.375 1.860 23.665 2.060 ;
        RECT 27.320 1.860 27.610 2.060 ;
        RECT 29.615 1.860 29.905 2.060 ;
        RECT 33.560 1.860 33.850 2.060 ;
        RECT 35.855 1.860 36.145 2.060 ;
        RECT 39.800 1.860 40.090 2.060 ;
        RECT 42.095 1.860 42.385 2.060 ;
        RECT 0.620 1.050 0.820 1.095 ;
        RECT 1.640 1.050 1.840 1.095 ;
        RECT 0.620 0.850 1.840 1.050 ;
        RECT 2.405 0.960 2.605 1.860 ;
        RECT 6.860 1.050 7.060 1.095 ;
        RECT 7.880 1.050 8.080 1.095 ;
        RECT 0.620 0.805 0.820 0.850 ;
        RECT 1.640 0.805 1.840 0.850 ;
        RECT 6.860 0.850 8.080 1.050 ;
        RECT 8.645 0.960 8.845 1.860 ;
        RECT 13.100 1.050 13.300 1.095 ;
        RECT 14.120 1.050 14.320 1.095 ;
        RECT 6.860 0.805 7.060 0.850 ;
        RECT 7.880 0.805 8.080 0.850 ;
        RECT 13.100 0.850 14.320 1.050 ;
        RECT 14.885 0.960 15.085 1.860 ;
        RECT 19.340 1.050 19.540 1.095 ;
        RECT 20.360 1.050 20.560 1.095 ;
        RECT 13.100 0.805 13.300 0.850 ;
        RECT 14.120 0.805 14.320 0.850 ;
        RECT 19.340 0.850 20.560 1.050 ;
        RECT 21.125 0.960 21.325 1.860 ;
        RECT 25.580 1.050 25.780 1.095 ;
        RECT 26.600 1.050 26.800 1.095 ;
        RECT 19.340 0.805 19.540 0.850 ;
        RECT 20.360 0.805 20.560 0.850 ;
        RECT 25.580 0.850 26.800 1.050 ;
        RECT 27.365 0.960 27.565 1.860 ;
        RECT 31.820 1.050 32.020 1.095 ;
        RECT 32.840 1.050 33.040 1.095 ;
        RECT 25.580 0.805 25.780 0.850 ;
        RECT 26.600 0.805 26.800 0.850 ;
        RECT 31.820 0.850 33.040 1.050 ;
        RECT 33.605 0.960 33.805 1.860 ;
        RECT 38.060 1.050 38.260 1.095 ;
        RECT 39.080 1.050 39.280 1.095 ;
        RECT 31.820 0.805 32.020 0.850 ;
        RECT 32.840 0.805 33.040 0.850 ;
        RECT 38.060 0.850 39.280 1.050 ;
        RECT 39.845 0.960 40.045 1.860 ;
        RECT 44.300 1.050 44.500 1.095 ;
        RECT 45.320 1.050 45.520 1.095 ;
        RECT 38.060 0.805 38.260 0.850 ;
        RECT 39.080 0.805 39.280 0.850 ;
        RECT 44.300 0.850 45.520 1.050 ;
        RECT 44.300 0.805 44.500 0.850 ;
        RECT 45.320 0.805 45.520 0.850 ;
  END
END icc_add8_mirror
END LIBRARY
