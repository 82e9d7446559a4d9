# Written by layout/lef_magic.tcl from the layout of icc_fa_mirror and layout/template.tcl.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO icc_fa_mirror
  CLASS BLOCK ;
  FOREIGN icc_fa_mirror ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.720 BY 8.160 ;
  PIN A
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
  END A
  PIN B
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
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 1.850 5.630 2.070 ;
    END
  END CI
  PIN SN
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
  END SN
  PIN CON
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.840 5.670 6.100 5.890 ;
        RECT 0.525 2.670 0.785 3.650 ;
        RECT 2.565 2.670 2.825 3.650 ;
        RECT 5.625 2.670 5.885 3.650 ;
        RECT 5.810 1.850 6.720 2.070 ;
        RECT 0.525 0.650 0.785 1.200 ;
        RECT 2.565 0.650 2.825 1.200 ;
        RECT 5.625 0.650 5.885 1.200 ;
      LAYER Metal2 ;
        RECT 5.855 5.880 6.055 5.925 ;
        RECT 5.810 5.680 6.100 5.880 ;
        RECT 5.855 3.650 6.055 5.680 ;
        RECT 0.555 3.605 0.755 3.650 ;
        RECT 2.595 3.605 2.795 3.650 ;
        RECT 5.655 3.605 6.055 3.650 ;
        RECT 0.555 3.405 6.055 3.605 ;
        RECT 0.555 0.910 0.755 3.405 ;
        RECT 2.595 0.910 2.795 3.405 ;
        RECT 5.655 3.360 6.055 3.405 ;
        RECT 5.855 2.060 6.055 3.360 ;
        RECT 5.810 1.860 6.100 2.060 ;
        RECT 5.855 1.200 6.055 1.860 ;
        RECT 5.655 0.955 6.055 1.200 ;
        RECT 5.655 0.910 5.855 0.955 ;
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
        RECT 0.000 3.860 6.720 4.300 ;
        RECT 1.545 2.670 1.805 3.860 ;
        RECT 3.585 2.670 3.845 3.860 ;
        RECT 4.605 2.670 4.865 3.860 ;
      LAYER Metal2 ;
        RECT 6.380 0.000 6.580 8.160 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.720 6.720 8.160 ;
        RECT 2.055 6.910 2.315 7.720 ;
        RECT 4.605 6.910 4.865 7.720 ;
        RECT 5.625 6.910 5.885 7.720 ;
        RECT 1.545 0.440 1.805 1.200 ;
        RECT 3.585 0.440 3.845 1.200 ;
        RECT 4.605 0.440 4.865 1.200 ;
        RECT 0.000 0.000 6.720 0.440 ;
      LAYER Metal2 ;
        RECT 0.140 0.000 0.340 8.160 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 2.565 6.910 2.825 7.510 ;
        RECT 3.075 6.910 3.335 7.510 ;
        RECT 4.095 6.910 4.355 7.510 ;
        RECT 5.115 6.910 5.375 7.510 ;
        RECT 2.565 4.510 2.825 5.490 ;
        RECT 3.075 4.510 3.335 5.490 ;
        RECT 4.095 4.510 4.355 5.490 ;
        RECT 5.115 4.510 5.375 5.490 ;
        RECT 1.035 2.670 1.295 3.650 ;
        RECT 2.055 2.670 2.315 3.650 ;
        RECT 3.075 2.670 3.335 3.650 ;
        RECT 4.095 2.670 4.355 3.650 ;
        RECT 5.115 2.670 5.375 3.650 ;
        RECT 1.035 0.650 1.295 1.200 ;
        RECT 2.055 0.650 2.315 1.200 ;
        RECT 3.075 0.650 3.335 1.200 ;
        RECT 4.095 0.650 4.355 1.200 ;
        RECT 5.115 0.650 5.375 1.200 ;
      LAYER Metal2 ;
        RECT 4.125 7.310 4.325 7.355 ;
        RECT 5.145 7.310 5.345 7.355 ;
        RECT 4.125 7.110 5.345 7.310 ;
        RECT 4.125 7.065 4.325 7.110 ;
        RECT 5.145 7.065 5.345 7.110 ;
        RECT 4.125 5.100 4.325 5.145 ;
        RECT 5.145 5.100 5.345 5.145 ;
        RECT 4.125 4.900 5.345 5.100 ;
        RECT 4.125 4.855 4.325 4.900 ;
        RECT 5.145 4.855 5.345 4.900 ;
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
  END
END icc_fa_mirror
END LIBRARY
