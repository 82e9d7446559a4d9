# Written by layout/lef_magic.tcl from the layout of icc_fa_mirror and layout/template.tcl.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO icc_fa_mirror
  CLASS BLOCK ;
  FOREIGN icc_fa_mirror ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.200 BY 9.240 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 7.830 5.455 8.050 ;
        RECT 0.575 1.190 4.435 1.410 ;
      LAYER Metal2 ;
        RECT 0.575 7.840 0.865 8.040 ;
        RECT 0.620 1.400 0.820 7.840 ;
        RECT 0.575 1.200 0.865 1.400 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 7.430 5.965 7.650 ;
        RECT 1.055 1.590 4.945 1.810 ;
      LAYER Metal2 ;
        RECT 1.055 7.440 1.345 7.640 ;
        RECT 1.100 1.800 1.300 7.440 ;
        RECT 1.055 1.600 1.345 1.800 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.535 7.030 6.475 7.250 ;
        RECT 0.000 1.990 3.925 2.210 ;
      LAYER Metal2 ;
        RECT 1.535 7.040 1.825 7.240 ;
        RECT 1.580 2.200 1.780 7.040 ;
        RECT 1.535 2.000 1.825 2.200 ;
    END
  END CI
  PIN SN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.430 8.230 4.690 8.590 ;
        RECT 4.430 5.090 4.690 5.650 ;
      LAYER Metal2 ;
        RECT 4.460 5.225 4.660 8.555 ;
    END
  END SN
  PIN CON
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.905 6.630 4.945 6.850 ;
        RECT 3.920 3.590 4.180 4.150 ;
        RECT 4.925 1.990 7.200 2.210 ;
        RECT 3.920 0.650 4.180 1.010 ;
      LAYER Metal2 ;
        RECT 3.905 6.640 4.195 6.840 ;
        RECT 3.950 2.200 4.150 6.640 ;
        RECT 3.950 2.000 5.215 2.200 ;
        RECT 3.950 0.685 4.150 2.000 ;
    END
  END CON
  PIN KA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 2.790 7.200 3.010 ;
    END
  END KA
  PIN KSA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 6.230 7.200 6.450 ;
    END
  END KSA
  PIN KB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.190 7.200 3.410 ;
    END
  END KB
  PIN KSB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.830 7.200 6.050 ;
    END
  END KSB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 2.900 4.840 3.160 5.650 ;
        RECT 5.450 4.840 5.710 5.650 ;
        RECT 6.470 4.840 6.730 5.650 ;
        RECT 0.000 4.400 7.200 4.840 ;
        RECT 2.900 3.590 3.160 4.400 ;
        RECT 4.940 3.590 5.200 4.400 ;
      LAYER Metal2 ;
        RECT 6.860 0.000 7.060 9.240 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 8.800 7.200 9.240 ;
        RECT 2.900 8.230 3.160 8.800 ;
        RECT 5.450 8.230 5.710 8.800 ;
        RECT 6.470 8.230 6.730 8.800 ;
        RECT 2.900 0.440 3.160 1.010 ;
        RECT 4.940 0.440 5.200 1.010 ;
        RECT 0.000 0.000 7.200 0.440 ;
      LAYER Metal2 ;
        RECT 0.140 0.000 0.340 9.240 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 3.410 8.230 3.670 8.590 ;
        RECT 3.920 8.230 4.180 8.590 ;
        RECT 4.940 8.230 5.200 8.590 ;
        RECT 5.960 8.230 6.220 8.590 ;
        RECT 3.410 5.090 3.670 5.650 ;
        RECT 3.920 5.090 4.180 5.650 ;
        RECT 4.940 5.090 5.200 5.650 ;
        RECT 5.960 5.090 6.220 5.650 ;
        RECT 2.390 3.590 2.650 4.150 ;
        RECT 3.410 3.590 3.670 4.150 ;
        RECT 4.430 3.590 4.690 4.150 ;
        RECT 2.390 0.650 2.650 1.010 ;
        RECT 3.410 0.650 3.670 1.010 ;
        RECT 4.430 0.650 4.690 1.010 ;
      LAYER Metal2 ;
        RECT 4.970 8.510 5.170 8.555 ;
        RECT 5.990 8.510 6.190 8.555 ;
        RECT 4.970 8.310 6.190 8.510 ;
        RECT 4.970 8.265 5.170 8.310 ;
        RECT 5.990 8.265 6.190 8.310 ;
        RECT 4.970 5.470 5.170 5.515 ;
        RECT 5.990 5.470 6.190 5.515 ;
        RECT 4.970 5.270 6.190 5.470 ;
        RECT 4.970 5.225 5.170 5.270 ;
        RECT 5.990 5.225 6.190 5.270 ;
        RECT 2.420 3.970 2.620 4.015 ;
        RECT 3.440 3.970 3.640 4.015 ;
        RECT 2.420 3.770 3.640 3.970 ;
        RECT 2.420 3.725 2.620 3.770 ;
        RECT 3.440 3.725 3.640 3.770 ;
        RECT 2.420 0.930 2.620 0.975 ;
        RECT 3.440 0.930 3.640 0.975 ;
        RECT 2.420 0.730 3.640 0.930 ;
        RECT 2.420 0.685 2.620 0.730 ;
        RECT 3.440 0.685 3.640 0.730 ;
  END
END icc_fa_mirror
END LIBRARY
