# Written by layout/lef_magic.tcl from the layout of icc_fa_dmlb and layout/template.tcl.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO icc_fa_dmlb
  CLASS BLOCK ;
  FOREIGN icc_fa_dmlb ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.720 BY 8.160 ;
  PIN A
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
  END A
  PIN B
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
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.820 6.090 5.120 6.310 ;
        RECT 0.000 1.850 3.080 2.070 ;
    END
  END CI
  PIN S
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
  END S
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.625 2.670 5.885 3.650 ;
        RECT 5.610 1.850 6.720 2.070 ;
        RECT 5.625 0.650 5.885 1.250 ;
      LAYER Metal2 ;
        RECT 5.655 2.060 5.855 3.305 ;
        RECT 5.610 1.860 5.900 2.060 ;
        RECT 5.655 0.805 5.855 1.860 ;
    END
  END CO
  PIN KB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 2.270 6.720 2.490 ;
    END
  END KB
  PIN KSB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.670 6.720 5.890 ;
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
        RECT 0.000 3.860 6.720 4.300 ;
        RECT 2.055 2.670 2.315 3.860 ;
        RECT 4.095 2.670 4.355 3.860 ;
        RECT 5.115 2.670 5.375 3.860 ;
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
        RECT 1.035 6.910 1.295 7.720 ;
        RECT 1.545 7.350 1.805 7.720 ;
        RECT 3.585 7.350 3.845 7.720 ;
        RECT 4.605 7.350 4.865 7.720 ;
        RECT 0.525 0.440 0.785 0.810 ;
        RECT 2.055 0.440 2.315 0.810 ;
        RECT 4.095 0.440 4.355 0.810 ;
        RECT 5.115 0.440 5.375 1.250 ;
        RECT 0.000 0.000 6.720 0.440 ;
      LAYER Metal2 ;
        RECT 0.140 0.000 0.340 8.160 ;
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
        RECT 0.780 6.510 1.345 6.730 ;
        RECT 2.055 4.510 2.315 5.490 ;
        RECT 2.565 4.510 2.825 5.490 ;
        RECT 3.075 4.510 3.335 5.490 ;
        RECT 4.095 4.510 4.355 5.490 ;
        RECT 5.115 4.510 5.375 5.490 ;
        RECT 5.625 4.510 5.885 5.490 ;
        RECT 1.035 2.670 1.295 3.650 ;
        RECT 1.545 2.670 1.805 3.650 ;
        RECT 2.565 2.670 2.825 3.650 ;
        RECT 3.075 2.670 3.335 3.650 ;
        RECT 3.585 2.670 3.845 3.650 ;
        RECT 4.605 2.670 4.865 3.650 ;
        RECT 5.105 1.430 5.630 1.650 ;
        RECT 1.035 0.620 1.295 1.000 ;
        RECT 1.545 0.620 1.805 1.000 ;
        RECT 2.565 0.620 2.825 1.000 ;
        RECT 3.075 0.620 3.335 1.000 ;
        RECT 3.585 0.620 3.845 1.000 ;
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
        RECT 1.100 5.245 5.855 5.445 ;
        RECT 2.085 5.200 2.285 5.245 ;
        RECT 5.655 5.200 5.855 5.245 ;
        RECT 4.125 4.755 4.325 4.800 ;
        RECT 5.145 4.755 5.345 4.800 ;
        RECT 4.125 4.555 5.345 4.755 ;
        RECT 4.125 4.510 4.325 4.555 ;
        RECT 5.145 4.510 5.345 4.555 ;
        RECT 1.575 3.605 1.775 3.650 ;
        RECT 2.595 3.605 2.795 3.650 ;
        RECT 4.635 3.605 4.835 3.650 ;
        RECT 1.575 3.405 4.835 3.605 ;
        RECT 1.575 3.360 1.775 3.405 ;
        RECT 2.595 3.360 2.795 3.405 ;
        RECT 4.635 3.360 4.835 3.405 ;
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
        RECT 5.105 1.440 5.395 1.640 ;
  END
END icc_fa_dmlb
END LIBRARY
