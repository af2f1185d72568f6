VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO cap_ratio
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cap_ratio 0 0 ;
  SIZE 71.100 BY 77.980 ;
  PIN TOPM
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 1.910 15.610 3.550 47.330 ;
    END
  END TOPM
  PIN TOPU
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 67.550 30.650 69.190 32.290 ;
    END
  END TOPU
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 71.070 0.910 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.910 0.910 77.070 ;
      RECT 70.190 0.910 71.070 77.070 ;
      RECT 0.030 77.070 71.070 77.950 ;
    LAYER Metal2 ;
      RECT 5.530 0.270 5.930 0.670 ;
      RECT 65.170 0.270 65.570 0.670 ;
    LAYER Metal3 ;
      RECT 5.530 0.270 5.930 0.670 ;
      RECT 65.170 0.270 65.570 0.670 ;
    LAYER Metal4 ;
      RECT 5.530 0.270 5.930 0.670 ;
      RECT 65.170 0.270 65.570 0.670 ;
    LAYER Metal5 ;
      RECT 5.030 0.030 6.430 1.910 ;
      RECT 64.670 0.030 66.070 1.910 ;
      RECT 5.030 1.910 66.070 14.510 ;
      RECT 5.030 14.510 6.430 18.350 ;
      RECT 64.670 14.510 66.070 18.350 ;
      RECT 5.030 18.350 66.070 29.550 ;
      RECT 5.030 29.550 6.430 33.390 ;
      RECT 64.670 29.550 66.070 33.390 ;
      RECT 5.030 33.390 66.070 44.590 ;
      RECT 5.030 44.590 6.430 48.430 ;
      RECT 64.670 44.590 66.070 48.430 ;
      RECT 5.030 48.430 66.070 59.630 ;
      RECT 5.030 59.630 6.430 63.470 ;
      RECT 64.670 59.630 66.070 63.470 ;
      RECT 5.030 63.470 66.070 76.070 ;
    LAYER TopMetal1 ;
      RECT 6.970 2.070 17.090 13.970 ;
      RECT 18.730 2.070 28.850 13.970 ;
      RECT 30.490 2.070 40.610 13.970 ;
      RECT 42.250 2.070 52.370 13.970 ;
      RECT 54.010 2.070 64.130 13.970 ;
      RECT 3.550 15.610 52.370 17.250 ;
      RECT 18.730 17.250 28.850 29.010 ;
      RECT 30.490 17.250 40.610 29.010 ;
      RECT 42.250 17.250 52.370 29.010 ;
      RECT 5.190 18.890 17.090 29.010 ;
      RECT 54.010 18.890 65.910 29.010 ;
      RECT 30.490 30.650 67.550 32.290 ;
      RECT 30.490 32.290 40.610 44.050 ;
      RECT 5.190 33.930 17.090 44.050 ;
      RECT 18.730 33.930 28.850 45.690 ;
      RECT 42.250 33.930 52.370 45.690 ;
      RECT 54.010 33.930 65.910 44.050 ;
      RECT 3.550 45.690 52.370 47.330 ;
      RECT 18.730 47.330 28.850 59.090 ;
      RECT 30.490 47.330 40.610 59.090 ;
      RECT 42.250 47.330 52.370 59.090 ;
      RECT 5.190 48.970 17.090 59.090 ;
      RECT 54.010 48.970 65.910 59.090 ;
      RECT 6.970 64.010 17.090 75.910 ;
      RECT 18.730 64.010 28.850 75.910 ;
      RECT 30.490 64.010 40.610 75.910 ;
      RECT 42.250 64.010 52.370 75.910 ;
      RECT 54.010 64.010 64.130 75.910 ;
  END
END cap_ratio

END LIBRARY
