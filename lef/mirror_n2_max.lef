VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO mirror_n2_max
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mirror_n2_max 0 0 ;
  SIZE 84.570 BY 18.180 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 79.760 0.270 80.060 16.470 ;
    END
  END VSS
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 80.460 1.710 80.760 16.470 ;
    END
  END G
  PIN REF
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 81.160 1.710 81.460 16.470 ;
    END
  END REF
  PIN D0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 81.860 1.710 82.160 16.470 ;
    END
  END D0
  PIN D1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 82.560 1.710 82.860 16.470 ;
    END
  END D1
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.030 84.540 0.910 ;
      RECT 0.030 0.910 0.910 17.270 ;
      RECT 83.660 0.910 84.540 17.270 ;
      RECT 1.850 1.850 80.060 2.450 ;
      RECT 2.010 2.450 2.270 13.540 ;
      RECT 2.640 2.450 12.640 3.320 ;
      RECT 13.660 2.450 23.660 3.320 ;
      RECT 24.680 2.450 34.680 3.320 ;
      RECT 35.700 2.450 45.700 3.320 ;
      RECT 46.720 2.450 56.720 3.320 ;
      RECT 57.740 2.450 67.740 3.320 ;
      RECT 68.130 2.450 68.390 13.540 ;
      RECT 68.760 2.450 78.760 3.320 ;
      RECT 13.030 12.530 13.290 14.670 ;
      RECT 24.050 12.530 24.310 14.670 ;
      RECT 35.070 12.530 35.330 14.670 ;
      RECT 46.090 12.530 46.350 14.670 ;
      RECT 57.110 12.530 57.370 14.670 ;
      RECT 2.010 13.540 12.640 13.700 ;
      RECT 13.660 13.540 23.660 13.700 ;
      RECT 24.680 13.540 34.680 13.700 ;
      RECT 35.700 13.540 45.700 13.700 ;
      RECT 46.720 13.540 56.720 13.700 ;
      RECT 57.740 13.540 67.740 13.700 ;
      RECT 68.130 13.540 78.760 13.700 ;
      RECT 18.510 13.700 18.810 15.270 ;
      RECT 29.530 13.700 29.830 16.470 ;
      RECT 40.550 13.700 40.850 15.870 ;
      RECT 51.570 13.700 51.870 16.470 ;
      RECT 62.590 13.700 62.890 15.270 ;
      RECT 0.030 17.270 84.540 18.150 ;
    LAYER Metal2 ;
      RECT 79.710 0.270 80.110 0.670 ;
      RECT 79.710 1.950 80.110 2.350 ;
      RECT 2.010 14.370 82.860 14.670 ;
      RECT 2.010 14.970 82.860 15.270 ;
      RECT 2.010 15.570 82.860 15.870 ;
      RECT 2.010 16.170 82.860 16.470 ;
  END
END mirror_n2_max

END LIBRARY
