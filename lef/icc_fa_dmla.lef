# Written by layout/lef_magic.tcl from the layout of icc_fa_dmla and layout/template.tcl.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO icc_fa_dmla
  CLASS BLOCK ;
  FOREIGN icc_fa_dmla ;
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
        RECT 1.290 2.690 4.100 2.910 ;
      LAYER Metal2 ;
        RECT 3.500 2.900 3.700 2.945 ;
        RECT 3.455 2.700 3.745 2.900 ;
        RECT 3.500 2.225 3.700 2.700 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.330 6.090 5.120 6.310 ;
        RECT 0.000 1.850 3.590 2.070 ;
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
  PIN KA
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 2.270 6.720 2.490 ;
    END
  END KA
  PIN KSA
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.670 6.720 5.890 ;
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
        RECT 0.000 3.860 6.720 4.300 ;
        RECT 2.055 3.490 2.315 3.860 ;
        RECT 4.095 3.490 4.355 3.860 ;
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
        RECT 3.585 6.910 3.845 7.720 ;
        RECT 4.605 6.910 4.865 7.720 ;
        RECT 1.545 0.440 1.805 1.250 ;
        RECT 2.565 0.440 2.825 1.250 ;
        RECT 4.605 0.440 4.865 1.250 ;
        RECT 5.115 0.440 5.375 1.250 ;
        RECT 0.000 0.000 6.720 0.440 ;
      LAYER Metal2 ;
        RECT 0.140 0.000 0.340 8.160 ;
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
        RECT 0.780 6.510 5.900 6.730 ;
        RECT 2.055 4.480 2.315 4.860 ;
        RECT 2.565 4.480 2.825 4.860 ;
        RECT 3.075 4.480 3.335 4.860 ;
        RECT 4.095 4.480 4.355 4.860 ;
        RECT 5.115 4.480 5.375 4.860 ;
        RECT 5.625 4.480 5.885 4.860 ;
        RECT 1.545 3.300 1.805 3.680 ;
        RECT 2.565 3.300 2.825 3.680 ;
        RECT 3.075 3.300 3.335 3.680 ;
        RECT 3.585 3.300 3.845 3.680 ;
        RECT 4.605 3.300 4.865 3.680 ;
        RECT 5.105 1.430 5.630 1.650 ;
        RECT 0.525 0.650 0.785 1.250 ;
        RECT 1.035 0.650 1.295 1.250 ;
        RECT 2.055 0.650 2.315 1.250 ;
        RECT 3.075 0.650 3.335 1.250 ;
        RECT 3.585 0.650 3.845 1.250 ;
        RECT 4.095 0.650 4.355 1.250 ;
      LAYER Metal2 ;
        RECT 2.085 6.720 2.285 7.355 ;
        RECT 4.125 7.310 4.325 7.355 ;
        RECT 5.145 7.310 5.345 7.355 ;
        RECT 4.125 7.110 5.345 7.310 ;
        RECT 4.125 7.065 4.325 7.110 ;
        RECT 5.145 7.065 5.345 7.110 ;
        RECT 5.655 6.720 5.855 7.355 ;
        RECT 2.040 6.520 2.330 6.720 ;
        RECT 5.610 6.520 5.900 6.720 ;
        RECT 2.085 4.485 2.285 6.520 ;
        RECT 4.125 4.730 4.325 4.775 ;
        RECT 5.145 4.730 5.345 4.775 ;
        RECT 4.125 4.530 5.345 4.730 ;
        RECT 4.125 4.485 4.325 4.530 ;
        RECT 5.145 4.485 5.345 4.530 ;
        RECT 5.655 4.485 5.855 6.520 ;
        RECT 1.575 3.630 1.775 3.675 ;
        RECT 3.105 3.630 3.305 3.675 ;
        RECT 0.555 3.430 3.305 3.630 ;
        RECT 0.555 0.805 0.755 3.430 ;
        RECT 1.575 3.385 1.775 3.430 ;
        RECT 3.045 3.385 3.305 3.430 ;
        RECT 3.615 3.630 3.815 3.675 ;
        RECT 4.635 3.630 4.835 3.675 ;
        RECT 3.615 3.430 4.835 3.630 ;
        RECT 3.615 3.385 3.815 3.430 ;
        RECT 4.635 3.385 4.835 3.430 ;
        RECT 3.045 1.640 3.245 3.385 ;
        RECT 3.045 1.440 5.395 1.640 ;
        RECT 1.065 1.050 1.265 1.095 ;
        RECT 2.085 1.050 2.285 1.095 ;
        RECT 3.105 1.050 3.305 1.095 ;
        RECT 1.065 0.850 3.305 1.050 ;
        RECT 1.065 0.805 1.265 0.850 ;
        RECT 2.085 0.805 2.285 0.850 ;
        RECT 3.105 0.805 3.305 0.850 ;
        RECT 3.615 0.805 3.815 1.440 ;
  END
END icc_fa_dmla
END LIBRARY
