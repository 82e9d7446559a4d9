# Written by layout/lef_magic.tcl from the layout of icc_fa_dmla and layout/template.tcl.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO icc_fa_dmla
  CLASS BLOCK ;
  FOREIGN icc_fa_dmla ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.240 BY 8.160 ;
  PIN A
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
  END A
  PIN B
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
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.310 6.090 4.610 6.310 ;
        RECT 0.000 1.850 2.570 2.070 ;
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
        RECT 5.115 2.670 5.375 3.650 ;
        RECT 5.100 1.850 6.240 2.070 ;
        RECT 5.115 0.650 5.375 1.250 ;
      LAYER Metal2 ;
        RECT 5.145 2.060 5.345 3.305 ;
        RECT 5.100 1.860 5.390 2.060 ;
        RECT 5.145 0.805 5.345 1.860 ;
    END
  END CO
  PIN KA
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 2.270 6.240 2.490 ;
    END
  END KA
  PIN KSA
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.670 6.240 5.890 ;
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
        RECT 0.000 3.860 6.240 4.300 ;
        RECT 1.545 3.490 1.805 3.860 ;
        RECT 3.075 3.490 3.335 3.860 ;
        RECT 4.605 2.670 4.865 3.860 ;
      LAYER Metal2 ;
        RECT 5.900 0.000 6.100 8.160 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.720 6.240 8.160 ;
        RECT 1.035 6.910 1.295 7.720 ;
        RECT 3.075 6.910 3.335 7.720 ;
        RECT 4.095 6.910 4.355 7.720 ;
        RECT 1.545 0.440 1.805 1.250 ;
        RECT 3.075 0.440 3.335 1.250 ;
        RECT 4.605 0.440 4.865 1.250 ;
        RECT 0.000 0.000 6.240 0.440 ;
      LAYER Metal2 ;
        RECT 0.140 0.000 0.340 8.160 ;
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
        RECT 0.780 6.510 5.390 6.730 ;
        RECT 1.545 4.560 1.805 4.940 ;
        RECT 2.055 4.560 2.315 4.940 ;
        RECT 2.565 4.560 2.825 4.940 ;
        RECT 3.585 4.560 3.845 4.940 ;
        RECT 4.605 4.560 4.865 4.940 ;
        RECT 5.115 4.560 5.375 4.940 ;
        RECT 1.035 3.300 1.295 3.680 ;
        RECT 2.055 3.300 2.315 3.680 ;
        RECT 2.565 3.300 2.825 3.680 ;
        RECT 3.585 3.300 3.845 3.680 ;
        RECT 4.095 3.300 4.355 3.680 ;
        RECT 4.080 1.430 5.120 1.650 ;
        RECT 1.035 0.650 1.295 1.250 ;
        RECT 2.055 0.650 2.315 1.250 ;
        RECT 2.565 0.650 2.825 1.250 ;
        RECT 3.585 0.650 3.845 1.250 ;
        RECT 4.095 0.650 4.355 1.250 ;
      LAYER Metal2 ;
        RECT 1.575 6.720 1.775 7.355 ;
        RECT 3.615 7.310 3.815 7.355 ;
        RECT 4.635 7.310 4.835 7.355 ;
        RECT 3.615 7.110 4.835 7.310 ;
        RECT 3.615 7.065 3.815 7.110 ;
        RECT 4.635 7.065 4.835 7.110 ;
        RECT 5.145 6.720 5.345 7.355 ;
        RECT 1.530 6.520 1.820 6.720 ;
        RECT 5.100 6.520 5.390 6.720 ;
        RECT 1.575 4.625 1.775 6.520 ;
        RECT 3.615 4.870 3.815 4.915 ;
        RECT 4.635 4.870 4.835 4.915 ;
        RECT 3.615 4.670 4.835 4.870 ;
        RECT 3.615 4.625 3.815 4.670 ;
        RECT 4.635 4.625 4.835 4.670 ;
        RECT 5.145 4.625 5.345 6.520 ;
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
  END
END icc_fa_dmla
END LIBRARY
