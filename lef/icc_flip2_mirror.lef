# Written by layout/lef_magic.tcl from the layout of icc_flip2_mirror and layout/template.tcl.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO icc_flip2_mirror
  CLASS BLOCK ;
  FOREIGN icc_flip2_mirror ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.480 BY 8.160 ;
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
  PIN CI0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.865 6.510 4.165 6.730 ;
        RECT 0.000 1.850 2.125 2.070 ;
    END
  END CI0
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
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.335 1.430 11.635 1.650 ;
      LAYER Metal2 ;
        RECT 10.700 1.640 10.900 2.060 ;
        RECT 10.655 1.440 10.945 1.640 ;
        RECT 10.700 1.340 10.900 1.440 ;
    END
  END A1
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.735 2.270 11.125 2.490 ;
      LAYER Metal2 ;
        RECT 8.780 2.480 8.980 2.620 ;
        RECT 8.735 2.280 9.025 2.480 ;
        RECT 8.780 1.900 8.980 2.280 ;
    END
  END B1
  PIN CI1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.315 6.510 10.615 6.730 ;
        RECT 10.355 1.850 12.480 2.070 ;
    END
  END CI1
  PIN SN1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.100 6.910 10.360 7.510 ;
        RECT 10.085 5.670 11.905 5.890 ;
        RECT 10.100 4.510 10.360 5.490 ;
      LAYER Metal2 ;
        RECT 10.130 5.880 10.330 7.200 ;
        RECT 11.660 5.880 11.860 6.140 ;
        RECT 10.085 5.680 10.375 5.880 ;
        RECT 11.615 5.680 11.905 5.880 ;
        RECT 10.130 5.200 10.330 5.680 ;
        RECT 11.660 5.420 11.860 5.680 ;
    END
  END SN1
  PIN CON
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.375 6.090 4.945 6.310 ;
        RECT 7.535 6.090 10.105 6.310 ;
        RECT 2.120 2.670 2.890 3.650 ;
        RECT 9.590 2.670 10.360 3.650 ;
        RECT 2.360 1.850 10.120 2.070 ;
        RECT 2.120 0.650 2.890 1.250 ;
        RECT 9.590 0.650 10.360 1.250 ;
      LAYER Metal2 ;
        RECT 4.655 6.100 4.945 6.300 ;
        RECT 7.535 6.100 7.825 6.300 ;
        RECT 2.405 2.060 2.605 2.960 ;
        RECT 4.700 2.060 4.900 6.100 ;
        RECT 7.580 2.060 7.780 6.100 ;
        RECT 9.875 2.060 10.075 2.960 ;
        RECT 2.360 1.860 2.650 2.060 ;
        RECT 4.655 1.860 4.945 2.060 ;
        RECT 7.535 1.860 7.825 2.060 ;
        RECT 9.830 1.860 10.120 2.060 ;
        RECT 2.405 0.960 2.605 1.860 ;
        RECT 9.875 0.960 10.075 1.860 ;
    END
  END CON
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.590 4.300 0.850 5.490 ;
        RECT 3.140 4.300 3.400 5.490 ;
        RECT 4.160 4.300 4.420 5.490 ;
        RECT 8.060 4.300 8.320 5.490 ;
        RECT 9.080 4.300 9.340 5.490 ;
        RECT 11.630 4.300 11.890 5.490 ;
        RECT 0.000 3.860 12.480 4.300 ;
        RECT 1.100 2.670 1.360 3.860 ;
        RECT 3.650 2.670 3.910 3.860 ;
        RECT 8.570 2.670 8.830 3.860 ;
        RECT 11.120 2.670 11.380 3.860 ;
      LAYER Metal2 ;
        RECT 5.900 0.000 6.100 8.160 ;
        RECT 6.380 0.000 6.580 8.160 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.720 12.480 8.160 ;
        RECT 0.590 6.910 0.850 7.720 ;
        RECT 3.140 6.910 3.400 7.720 ;
        RECT 4.160 6.910 4.420 7.720 ;
        RECT 8.060 6.910 8.320 7.720 ;
        RECT 9.080 6.910 9.340 7.720 ;
        RECT 11.630 6.910 11.890 7.720 ;
        RECT 1.100 0.440 1.360 1.250 ;
        RECT 3.650 0.440 3.910 1.250 ;
        RECT 8.570 0.440 8.830 1.250 ;
        RECT 11.120 0.440 11.380 1.250 ;
        RECT 0.000 0.000 12.480 0.440 ;
      LAYER Metal2 ;
        RECT 0.140 0.000 0.340 8.160 ;
        RECT 12.140 0.000 12.340 8.160 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.100 6.910 1.360 7.510 ;
        RECT 1.610 6.910 1.870 7.510 ;
        RECT 2.630 6.910 2.890 7.510 ;
        RECT 3.650 6.910 3.910 7.510 ;
        RECT 8.570 6.910 8.830 7.510 ;
        RECT 9.590 6.910 9.850 7.510 ;
        RECT 10.610 6.910 10.870 7.510 ;
        RECT 11.120 6.910 11.380 7.510 ;
        RECT 1.100 4.510 1.360 5.490 ;
        RECT 1.610 4.510 1.870 5.490 ;
        RECT 2.630 4.510 2.890 5.490 ;
        RECT 3.650 4.510 3.910 5.490 ;
        RECT 8.570 4.510 8.830 5.490 ;
        RECT 9.590 4.510 9.850 5.490 ;
        RECT 10.610 4.510 10.870 5.490 ;
        RECT 11.120 4.510 11.380 5.490 ;
        RECT 0.590 2.670 0.850 3.650 ;
        RECT 1.610 2.670 1.870 3.650 ;
        RECT 3.140 2.670 3.400 3.650 ;
        RECT 9.080 2.670 9.340 3.650 ;
        RECT 10.610 2.670 10.870 3.650 ;
        RECT 11.630 2.670 11.890 3.650 ;
        RECT 0.590 0.650 0.850 1.250 ;
        RECT 1.610 0.650 1.870 1.250 ;
        RECT 3.140 0.650 3.400 1.250 ;
        RECT 9.080 0.650 9.340 1.250 ;
        RECT 10.610 0.650 10.870 1.250 ;
        RECT 11.630 0.650 11.890 1.250 ;
      LAYER Metal2 ;
        RECT 2.660 7.310 2.860 7.355 ;
        RECT 3.680 7.310 3.880 7.355 ;
        RECT 2.660 7.110 3.880 7.310 ;
        RECT 2.660 7.065 2.860 7.110 ;
        RECT 3.680 7.065 3.880 7.110 ;
        RECT 8.600 7.310 8.800 7.355 ;
        RECT 9.620 7.310 9.820 7.355 ;
        RECT 8.600 7.110 9.820 7.310 ;
        RECT 8.600 7.065 8.800 7.110 ;
        RECT 9.620 7.065 9.820 7.110 ;
        RECT 2.660 5.100 2.860 5.145 ;
        RECT 3.680 5.100 3.880 5.145 ;
        RECT 2.660 4.900 3.880 5.100 ;
        RECT 2.660 4.855 2.860 4.900 ;
        RECT 3.680 4.855 3.880 4.900 ;
        RECT 8.600 5.100 8.800 5.145 ;
        RECT 9.620 5.100 9.820 5.145 ;
        RECT 8.600 4.900 9.820 5.100 ;
        RECT 8.600 4.855 8.800 4.900 ;
        RECT 9.620 4.855 9.820 4.900 ;
        RECT 0.620 3.260 0.820 3.305 ;
        RECT 1.640 3.260 1.840 3.305 ;
        RECT 0.620 3.060 1.840 3.260 ;
        RECT 0.620 3.015 0.820 3.060 ;
        RECT 1.640 3.015 1.840 3.060 ;
        RECT 10.640 3.260 10.840 3.305 ;
        RECT 11.660 3.260 11.860 3.305 ;
        RECT 10.640 3.060 11.860 3.260 ;
        RECT 10.640 3.015 10.840 3.060 ;
        RECT 11.660 3.015 11.860 3.060 ;
        RECT 0.620 1.050 0.820 1.095 ;
        RECT 1.640 1.050 1.840 1.095 ;
        RECT 0.620 0.850 1.840 1.050 ;
        RECT 0.620 0.805 0.820 0.850 ;
        RECT 1.640 0.805 1.840 0.850 ;
        RECT 10.640 1.050 10.840 1.095 ;
        RECT 11.660 1.050 11.860 1.095 ;
        RECT 10.640 0.850 11.860 1.050 ;
        RECT 10.640 0.805 10.840 0.850 ;
        RECT 11.660 0.805 11.860 0.850 ;
  END
END icc_flip2_mirror
END LIBRARY
