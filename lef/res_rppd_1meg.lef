VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO res_rppd_1meg
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN res_rppd_1meg 0 0 ;
  SIZE 47.720 BY 44.950 ;
  PIN VB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.990 1.690 3.450 2.390 ;
    END
  END VB
  PIN VIN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 44.270 42.560 44.730 43.260 ;
    END
  END VIN
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 47.690 0.910 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.910 0.910 2.090 ;
      RECT 46.810 0.910 47.690 2.090 ;
      RECT 0.030 2.090 2.590 2.390 ;
      RECT 3.850 2.090 5.170 2.390 ;
      RECT 5.570 2.090 6.890 2.390 ;
      RECT 7.290 2.090 8.610 2.390 ;
      RECT 9.010 2.090 10.330 2.390 ;
      RECT 10.730 2.090 12.050 2.390 ;
      RECT 12.450 2.090 13.770 2.390 ;
      RECT 14.170 2.090 15.490 2.390 ;
      RECT 15.890 2.090 17.210 2.390 ;
      RECT 17.610 2.090 18.930 2.390 ;
      RECT 19.330 2.090 20.650 2.390 ;
      RECT 21.050 2.090 22.370 2.390 ;
      RECT 22.770 2.090 24.090 2.390 ;
      RECT 24.490 2.090 25.810 2.390 ;
      RECT 26.210 2.090 27.530 2.390 ;
      RECT 27.930 2.090 29.250 2.390 ;
      RECT 29.650 2.090 30.970 2.390 ;
      RECT 31.370 2.090 32.690 2.390 ;
      RECT 33.090 2.090 34.410 2.390 ;
      RECT 34.810 2.090 36.130 2.390 ;
      RECT 36.530 2.090 37.850 2.390 ;
      RECT 38.250 2.090 39.570 2.390 ;
      RECT 39.970 2.090 41.290 2.390 ;
      RECT 41.690 2.090 43.010 2.390 ;
      RECT 43.410 2.090 44.730 2.390 ;
      RECT 45.130 2.090 47.690 2.390 ;
      RECT 0.030 2.390 0.910 42.560 ;
      RECT 46.810 2.390 47.690 42.560 ;
      RECT 0.030 42.560 2.590 42.860 ;
      RECT 2.990 42.560 4.310 42.860 ;
      RECT 4.710 42.560 6.030 42.860 ;
      RECT 6.430 42.560 7.750 42.860 ;
      RECT 8.150 42.560 9.470 42.860 ;
      RECT 9.870 42.560 11.190 42.860 ;
      RECT 11.590 42.560 12.910 42.860 ;
      RECT 13.310 42.560 14.630 42.860 ;
      RECT 15.030 42.560 16.350 42.860 ;
      RECT 16.750 42.560 18.070 42.860 ;
      RECT 18.470 42.560 19.790 42.860 ;
      RECT 20.190 42.560 21.510 42.860 ;
      RECT 21.910 42.560 23.230 42.860 ;
      RECT 23.630 42.560 24.950 42.860 ;
      RECT 25.350 42.560 26.670 42.860 ;
      RECT 27.070 42.560 28.390 42.860 ;
      RECT 28.790 42.560 30.110 42.860 ;
      RECT 30.510 42.560 31.830 42.860 ;
      RECT 32.230 42.560 33.550 42.860 ;
      RECT 33.950 42.560 35.270 42.860 ;
      RECT 35.670 42.560 36.990 42.860 ;
      RECT 37.390 42.560 38.710 42.860 ;
      RECT 39.110 42.560 40.430 42.860 ;
      RECT 40.830 42.560 42.150 42.860 ;
      RECT 42.550 42.560 43.870 42.860 ;
      RECT 45.130 42.560 47.690 42.860 ;
      RECT 0.030 42.860 0.910 44.040 ;
      RECT 46.810 42.860 47.690 44.040 ;
      RECT 0.030 44.040 47.690 44.920 ;
  END
END res_rppd_1meg

END LIBRARY
