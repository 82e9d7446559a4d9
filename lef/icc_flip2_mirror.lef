# Written by layout/lef_magic.tcl from the layout of icc_flip2_mirror and layout/template.tcl.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO icc_flip2_mirror
  CLASS BLOCK ;
  FOREIGN icc_flip2_mirror ;
  ORIGIN 0.000 0.000 ;
  SIZE 13.440 BY 8.160 ;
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
  PIN CI0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 1.850 5.630 2.070 ;
    END
  END CI0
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
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.830 1.430 12.660 1.650 ;
      LAYER Metal2 ;
        RECT 11.660 1.640 11.860 2.060 ;
        RECT 11.615 1.440 11.905 1.640 ;
        RECT 11.660 1.340 11.860 1.440 ;
    END
  END A1
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.320 6.090 10.110 6.310 ;
        RECT 8.320 2.270 12.150 2.490 ;
      LAYER Metal2 ;
        RECT 9.695 2.280 9.985 2.480 ;
        RECT 9.740 1.760 9.940 2.280 ;
    END
  END B1
  PIN CI1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.810 1.850 13.440 2.070 ;
    END
  END CI1
  PIN SN1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.595 6.910 9.855 7.510 ;
        RECT 9.580 6.510 12.865 6.730 ;
        RECT 9.595 4.510 9.855 5.490 ;
      LAYER Metal2 ;
        RECT 9.625 6.720 9.825 7.200 ;
        RECT 12.620 6.720 12.820 6.980 ;
        RECT 9.580 6.520 9.870 6.720 ;
        RECT 12.575 6.520 12.865 6.720 ;
        RECT 9.625 5.200 9.825 6.520 ;
        RECT 12.620 6.260 12.820 6.520 ;
    END
  END SN1
  PIN CON
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.840 5.670 6.100 5.890 ;
        RECT 7.340 5.670 9.600 5.890 ;
        RECT 0.525 2.670 0.785 3.650 ;
        RECT 2.565 2.670 2.825 3.650 ;
        RECT 5.625 2.670 5.885 3.650 ;
        RECT 7.555 2.670 7.815 3.650 ;
        RECT 10.615 2.670 10.875 3.650 ;
        RECT 12.655 2.670 12.915 3.650 ;
        RECT 5.810 1.850 7.630 2.070 ;
        RECT 0.525 0.650 0.785 1.200 ;
        RECT 2.565 0.650 2.825 1.200 ;
        RECT 5.625 0.650 5.885 1.200 ;
        RECT 7.555 0.650 7.815 1.200 ;
        RECT 10.615 0.650 10.875 1.200 ;
        RECT 12.655 0.650 12.915 1.200 ;
      LAYER Metal2 ;
        RECT 5.855 5.880 6.055 5.925 ;
        RECT 7.385 5.880 7.585 5.925 ;
        RECT 5.810 5.680 6.100 5.880 ;
        RECT 7.340 5.680 7.630 5.880 ;
        RECT 5.855 3.650 6.055 5.680 ;
        RECT 0.555 3.605 0.755 3.650 ;
        RECT 2.595 3.605 2.795 3.650 ;
        RECT 5.655 3.605 6.055 3.650 ;
        RECT 0.555 3.405 6.055 3.605 ;
        RECT 0.555 0.910 0.755 3.405 ;
        RECT 2.595 0.910 2.795 3.405 ;
        RECT 5.655 3.360 6.055 3.405 ;
        RECT 5.855 2.060 6.055 3.360 ;
        RECT 7.385 3.650 7.585 5.680 ;
        RECT 7.385 3.605 7.785 3.650 ;
        RECT 10.645 3.605 10.845 3.650 ;
        RECT 12.685 3.605 12.885 3.650 ;
        RECT 7.385 3.405 12.885 3.605 ;
        RECT 7.385 3.360 7.785 3.405 ;
        RECT 7.385 2.060 7.585 3.360 ;
        RECT 5.810 1.860 6.100 2.060 ;
        RECT 7.340 1.860 7.630 2.060 ;
        RECT 5.855 1.200 6.055 1.860 ;
        RECT 5.655 0.955 6.055 1.200 ;
        RECT 7.385 1.200 7.585 1.860 ;
        RECT 7.385 0.955 7.785 1.200 ;
        RECT 5.655 0.910 5.855 0.955 ;
        RECT 7.585 0.910 7.785 0.955 ;
        RECT 10.645 0.910 10.845 3.405 ;
        RECT 12.685 0.910 12.885 3.405 ;
    END
  END CON
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 2.055 4.300 2.315 5.490 ;
        RECT 4.605 4.300 4.865 5.490 ;
        RECT 5.625 4.300 5.885 5.490 ;
        RECT 7.555 4.300 7.815 5.490 ;
        RECT 8.575 4.300 8.835 5.490 ;
        RECT 11.125 4.300 11.385 5.490 ;
        RECT 0.000 3.860 13.440 4.300 ;
        RECT 1.545 2.670 1.805 3.860 ;
        RECT 3.585 2.670 3.845 3.860 ;
        RECT 4.605 2.670 4.865 3.860 ;
        RECT 8.575 2.670 8.835 3.860 ;
        RECT 9.595 2.670 9.855 3.860 ;
        RECT 11.635 2.670 11.895 3.860 ;
      LAYER Metal2 ;
        RECT 6.380 0.000 6.580 8.160 ;
        RECT 6.860 0.000 7.060 8.160 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.720 13.440 8.160 ;
        RECT 2.055 6.910 2.315 7.720 ;
        RECT 4.605 6.910 4.865 7.720 ;
        RECT 5.625 6.910 5.885 7.720 ;
        RECT 7.555 6.910 7.815 7.720 ;
        RECT 8.575 6.910 8.835 7.720 ;
        RECT 11.125 6.910 11.385 7.720 ;
        RECT 1.545 0.440 1.805 1.200 ;
        RECT 3.585 0.440 3.845 1.200 ;
        RECT 4.605 0.440 4.865 1.200 ;
        RECT 8.575 0.440 8.835 1.200 ;
        RECT 9.595 0.440 9.855 1.200 ;
        RECT 11.635 0.440 11.895 1.200 ;
        RECT 0.000 0.000 13.440 0.440 ;
      LAYER Metal2 ;
        RECT 0.140 0.000 0.340 8.160 ;
        RECT 13.100 0.000 13.300 8.160 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 2.565 6.910 2.825 7.510 ;
        RECT 3.075 6.910 3.335 7.510 ;
        RECT 4.095 6.910 4.355 7.510 ;
        RECT 5.115 6.910 5.375 7.510 ;
        RECT 8.065 6.910 8.325 7.510 ;
        RECT 9.085 6.910 9.345 7.510 ;
        RECT 10.105 6.910 10.365 7.510 ;
        RECT 10.615 6.910 10.875 7.510 ;
        RECT 2.565 4.510 2.825 5.490 ;
        RECT 3.075 4.510 3.335 5.490 ;
        RECT 4.095 4.510 4.355 5.490 ;
        RECT 5.115 4.510 5.375 5.490 ;
        RECT 8.065 4.510 8.325 5.490 ;
        RECT 9.085 4.510 9.345 5.490 ;
        RECT 10.105 4.510 10.365 5.490 ;
        RECT 10.615 4.510 10.875 5.490 ;
        RECT 1.035 2.670 1.295 3.650 ;
        RECT 2.055 2.670 2.315 3.650 ;
        RECT 3.075 2.670 3.335 3.650 ;
        RECT 4.095 2.670 4.355 3.650 ;
        RECT 5.115 2.670 5.375 3.650 ;
        RECT 8.065 2.670 8.325 3.650 ;
        RECT 9.085 2.670 9.345 3.650 ;
        RECT 10.105 2.670 10.365 3.650 ;
        RECT 11.125 2.670 11.385 3.650 ;
        RECT 12.145 2.670 12.405 3.650 ;
        RECT 1.035 0.650 1.295 1.200 ;
        RECT 2.055 0.650 2.315 1.200 ;
        RECT 3.075 0.650 3.335 1.200 ;
        RECT 4.095 0.650 4.355 1.200 ;
        RECT 5.115 0.650 5.375 1.200 ;
        RECT 8.065 0.650 8.325 1.200 ;
        RECT 9.085 0.650 9.345 1.200 ;
        RECT 10.105 0.650 10.365 1.200 ;
        RECT 11.125 0.650 11.385 1.200 ;
        RECT 12.145 0.650 12.405 1.200 ;
      LAYER Metal2 ;
        RECT 4.125 7.310 4.325 7.355 ;
        RECT 5.145 7.310 5.345 7.355 ;
        RECT 4.125 7.110 5.345 7.310 ;
        RECT 4.125 7.065 4.325 7.110 ;
        RECT 5.145 7.065 5.345 7.110 ;
        RECT 8.095 7.310 8.295 7.355 ;
        RECT 9.115 7.310 9.315 7.355 ;
        RECT 8.095 7.110 9.315 7.310 ;
        RECT 8.095 7.065 8.295 7.110 ;
        RECT 9.115 7.065 9.315 7.110 ;
        RECT 4.125 5.100 4.325 5.145 ;
        RECT 5.145 5.100 5.345 5.145 ;
        RECT 4.125 4.900 5.345 5.100 ;
        RECT 4.125 4.855 4.325 4.900 ;
        RECT 5.145 4.855 5.345 4.900 ;
        RECT 8.095 5.100 8.295 5.145 ;
        RECT 9.115 5.100 9.315 5.145 ;
        RECT 8.095 4.900 9.315 5.100 ;
        RECT 8.095 4.855 8.295 4.900 ;
        RECT 9.115 4.855 9.315 4.900 ;
        RECT 1.065 2.915 1.265 2.960 ;
        RECT 2.085 2.915 2.285 2.960 ;
        RECT 1.065 2.715 2.285 2.915 ;
        RECT 1.065 2.670 1.265 2.715 ;
        RECT 2.085 2.670 2.285 2.715 ;
        RECT 3.105 2.915 3.305 2.960 ;
        RECT 4.125 2.915 4.325 2.960 ;
        RECT 5.145 2.915 5.345 2.960 ;
        RECT 3.105 2.715 5.345 2.915 ;
        RECT 3.105 2.670 3.305 2.715 ;
        RECT 4.125 2.670 4.325 2.715 ;
        RECT 5.145 2.670 5.345 2.715 ;
        RECT 8.095 2.915 8.295 2.960 ;
        RECT 9.115 2.915 9.315 2.960 ;
        RECT 10.135 2.915 10.335 2.960 ;
        RECT 8.095 2.715 10.335 2.915 ;
        RECT 8.095 2.670 8.295 2.715 ;
        RECT 9.115 2.670 9.315 2.715 ;
        RECT 10.135 2.670 10.335 2.715 ;
        RECT 11.155 2.915 11.355 2.960 ;
        RECT 12.175 2.915 12.375 2.960 ;
        RECT 11.155 2.715 12.375 2.915 ;
        RECT 11.155 2.670 11.355 2.715 ;
        RECT 12.175 2.670 12.375 2.715 ;
        RECT 1.065 1.025 1.265 1.070 ;
        RECT 2.085 1.025 2.285 1.070 ;
        RECT 1.065 0.825 2.285 1.025 ;
        RECT 1.065 0.780 1.265 0.825 ;
        RECT 2.085 0.780 2.285 0.825 ;
        RECT 3.105 1.025 3.305 1.070 ;
        RECT 4.125 1.025 4.325 1.070 ;
        RECT 5.145 1.025 5.345 1.070 ;
        RECT 3.105 0.825 5.345 1.025 ;
        RECT 3.105 0.780 3.305 0.825 ;
        RECT 4.125 0.780 4.325 0.825 ;
        RECT 5.145 0.780 5.345 0.825 ;
        RECT 8.095 1.025 8.295 1.070 ;
        RECT 9.115 1.025 9.315 1.070 ;
        RECT 10.135 1.025 10.335 1.070 ;
        RECT 8.095 0.825 10.335 1.025 ;
        RECT 8.095 0.780 8.295 0.825 ;
        RECT 9.115 0.780 9.315 0.825 ;
        RECT 10.135 0.780 10.335 0.825 ;
        RECT 11.155 1.025 11.355 1.070 ;
        RECT 12.175 1.025 12.375 1.070 ;
        RECT 11.155 0.825 12.375 1.025 ;
        RECT 11.155 0.780 11.355 0.825 ;
        RECT 12.175 0.780 12.375 0.825 ;
  END
END icc_flip2_mirror
END LIBRARY
