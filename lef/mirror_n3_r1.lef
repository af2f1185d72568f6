VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO mirror_n3_r1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mirror_n3_r1 0 0 ;
  SIZE 46.850 BY 18.780 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 41.340 0.270 41.640 17.070 ;
    END
  END VSS
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 42.040 1.710 42.340 17.070 ;
    END
  END G
  PIN REF
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 42.740 1.710 43.040 17.070 ;
    END
  END REF
  PIN D0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 43.440 1.710 43.740 17.070 ;
    END
  END D0
  PIN D1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 44.140 1.710 44.440 17.070 ;
    END
  END D1
  PIN D2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 44.840 1.710 45.140 17.070 ;
    END
  END D2
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.030 46.820 0.910 ;
      RECT 0.030 0.910 0.910 17.870 ;
      RECT 45.940 0.910 46.820 17.870 ;
      RECT 1.850 1.850 41.640 2.450 ;
      RECT 2.010 2.450 2.270 13.540 ;
      RECT 2.640 2.450 5.140 3.320 ;
      RECT 6.160 2.450 8.660 3.320 ;
      RECT 9.680 2.450 12.180 3.320 ;
      RECT 13.200 2.450 15.700 3.320 ;
      RECT 16.720 2.450 19.220 3.320 ;
      RECT 20.240 2.450 22.740 3.320 ;
      RECT 23.760 2.450 26.260 3.320 ;
      RECT 27.280 2.450 29.780 3.320 ;
      RECT 30.800 2.450 33.300 3.320 ;
      RECT 34.320 2.450 36.820 3.320 ;
      RECT 37.210 2.450 37.470 13.540 ;
      RECT 37.840 2.450 40.340 3.320 ;
      RECT 5.530 12.530 5.790 14.670 ;
      RECT 9.050 12.530 9.310 14.670 ;
      RECT 12.570 12.530 12.830 14.670 ;
      RECT 16.090 12.530 16.350 14.670 ;
      RECT 19.610 12.530 19.870 14.670 ;
      RECT 23.130 12.530 23.390 14.670 ;
      RECT 26.650 12.530 26.910 14.670 ;
      RECT 30.170 12.530 30.430 14.670 ;
      RECT 33.690 12.530 33.950 14.670 ;
      RECT 2.010 13.540 5.140 13.700 ;
      RECT 6.160 13.540 8.660 13.700 ;
      RECT 9.680 13.540 12.180 13.700 ;
      RECT 13.200 13.540 15.700 13.700 ;
      RECT 16.720 13.540 19.220 13.700 ;
      RECT 20.240 13.540 22.740 13.700 ;
      RECT 23.760 13.540 26.260 13.700 ;
      RECT 27.280 13.540 29.780 13.700 ;
      RECT 30.800 13.540 33.300 13.700 ;
      RECT 34.320 13.540 36.820 13.700 ;
      RECT 37.210 13.540 40.340 13.700 ;
      RECT 7.260 13.700 7.560 15.270 ;
      RECT 10.780 13.700 11.080 17.070 ;
      RECT 14.300 13.700 14.600 16.470 ;
      RECT 17.820 13.700 18.120 17.070 ;
      RECT 21.340 13.700 21.640 15.870 ;
      RECT 24.860 13.700 25.160 17.070 ;
      RECT 28.380 13.700 28.680 16.470 ;
      RECT 31.900 13.700 32.200 17.070 ;
      RECT 35.420 13.700 35.720 15.270 ;
      RECT 0.030 17.870 46.820 18.750 ;
    LAYER Metal2 ;
      RECT 41.290 0.270 41.690 0.670 ;
      RECT 41.290 1.950 41.690 2.350 ;
      RECT 2.010 14.370 45.140 14.670 ;
      RECT 2.010 14.970 45.140 15.270 ;
      RECT 2.010 15.570 45.140 15.870 ;
      RECT 2.010 16.170 45.140 16.470 ;
      RECT 2.010 16.770 45.140 17.070 ;
  END
END mirror_n3_r1

END LIBRARY
