# Abstract of the characteriser's screen test cell, written for the test
VERSION 5.7 ;
MACRO icc_probe_maj
  CLASS BLOCK ;
  SIZE 3.000 BY 8.160 ;
END icc_probe_maj
END LIBRARY
