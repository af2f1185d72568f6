VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO npn_nx10
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN npn_nx10 0 0 ;
  SIZE 121.100 BY 10.370 ;
  PIN CA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.200 9.420 121.100 9.720 ;
    END
  END CA
  PIN BA
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.200 0.650 121.100 0.950 ;
    END
  END BA
  PIN CB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.200 10.020 121.100 10.320 ;
    END
  END CB
  PIN VE
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 26.815 4.175 93.335 5.730 ;
    END
  END VE
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.200 1.450 23.910 2.330 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 23.910 1.450 119.950 2.330 ;
      RECT 0.200 2.330 1.080 3.700 ;
      RECT 23.030 2.330 25.090 3.700 ;
      RECT 47.040 2.330 49.100 8.040 ;
      RECT 71.050 2.330 73.110 8.040 ;
      RECT 95.060 2.330 97.120 3.700 ;
      RECT 119.070 2.330 119.950 3.700 ;
      RECT 0.200 3.700 25.090 6.420 ;
      RECT 26.765 3.700 45.365 3.940 ;
      RECT 50.775 3.700 69.375 3.940 ;
      RECT 74.785 3.700 93.385 3.940 ;
      RECT 95.060 3.700 119.950 6.420 ;
      RECT 27.390 4.175 28.090 5.730 ;
      RECT 29.240 4.175 29.940 5.730 ;
      RECT 31.090 4.175 31.790 5.730 ;
      RECT 32.940 4.175 33.640 5.730 ;
      RECT 34.790 4.175 35.490 5.730 ;
      RECT 36.640 4.175 37.340 5.730 ;
      RECT 38.490 4.175 39.190 5.730 ;
      RECT 40.340 4.175 41.040 5.730 ;
      RECT 42.190 4.175 42.890 5.730 ;
      RECT 44.040 4.175 44.740 5.730 ;
      RECT 51.400 4.175 52.100 5.730 ;
      RECT 53.250 4.175 53.950 5.730 ;
      RECT 55.100 4.175 55.800 5.730 ;
      RECT 56.950 4.175 57.650 5.730 ;
      RECT 58.800 4.175 59.500 5.730 ;
      RECT 60.650 4.175 61.350 5.730 ;
      RECT 62.500 4.175 63.200 5.730 ;
      RECT 64.350 4.175 65.050 5.730 ;
      RECT 66.200 4.175 66.900 5.730 ;
      RECT 68.050 4.175 68.750 5.730 ;
      RECT 75.410 4.175 76.110 5.730 ;
      RECT 77.260 4.175 77.960 5.730 ;
      RECT 79.110 4.175 79.810 5.730 ;
      RECT 80.960 4.175 81.660 5.730 ;
      RECT 82.810 4.175 83.510 5.730 ;
      RECT 84.660 4.175 85.360 5.730 ;
      RECT 86.510 4.175 87.210 5.730 ;
      RECT 88.360 4.175 89.060 5.730 ;
      RECT 90.210 4.175 90.910 5.730 ;
      RECT 92.060 4.175 92.760 5.730 ;
      RECT 26.815 5.980 45.315 6.420 ;
      RECT 50.825 5.980 69.325 6.420 ;
      RECT 74.835 5.980 93.335 6.420 ;
      RECT 0.200 6.420 1.080 8.040 ;
      RECT 23.030 6.420 25.090 8.040 ;
      RECT 95.060 6.420 97.120 8.040 ;
      RECT 119.070 6.420 119.950 8.040 ;
      RECT 0.200 8.040 119.950 8.920 ;
    LAYER Metal2 ;
      RECT 59.925 0.050 60.225 3.700 ;
      RECT 120.750 0.050 121.050 9.720 ;
      RECT 35.915 0.650 36.215 3.700 ;
      RECT 83.935 0.650 84.235 3.700 ;
      RECT 35.715 3.700 36.415 3.940 ;
      RECT 59.725 3.700 60.425 3.940 ;
      RECT 83.735 3.700 84.435 3.940 ;
      RECT 2.805 4.175 21.305 5.730 ;
      RECT 98.845 4.175 117.345 5.730 ;
      RECT 35.715 5.980 36.415 6.420 ;
      RECT 59.725 5.980 60.425 6.420 ;
      RECT 83.735 5.980 84.435 6.420 ;
      RECT 35.915 6.420 36.215 9.720 ;
      RECT 59.925 6.420 60.225 10.320 ;
      RECT 83.935 6.420 84.235 9.720 ;
    LAYER Metal3 ;
      RECT 59.875 0.000 60.275 0.400 ;
      RECT 120.700 0.000 121.100 0.400 ;
      RECT 35.865 0.600 36.265 1.000 ;
      RECT 83.885 0.600 84.285 1.000 ;
      RECT 35.865 9.370 36.265 9.770 ;
      RECT 83.885 9.370 84.285 9.770 ;
      RECT 120.700 9.370 121.100 9.770 ;
      RECT 59.875 9.970 60.275 10.370 ;
    LAYER Metal4 ;
      RECT 59.875 0.000 60.275 0.400 ;
      RECT 120.700 0.000 121.100 0.400 ;
      RECT 35.865 0.600 36.265 1.000 ;
      RECT 83.885 0.600 84.285 1.000 ;
      RECT 35.865 9.370 36.265 9.770 ;
      RECT 83.885 9.370 84.285 9.770 ;
      RECT 120.700 9.370 121.100 9.770 ;
      RECT 59.875 9.970 60.275 10.370 ;
    LAYER Metal5 ;
      RECT 0.200 0.050 121.100 0.350 ;
  END
END npn_nx10

END LIBRARY
