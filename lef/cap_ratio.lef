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
      RECT 5.350 0.270 5.750 0.670 ;
      RECT 6.350 0.270 6.750 0.670 ;
      RECT 7.350 0.270 7.750 0.670 ;
      RECT 8.350 0.270 8.750 0.670 ;
      RECT 9.350 0.270 9.750 0.670 ;
      RECT 10.350 0.270 10.750 0.670 ;
      RECT 11.350 0.270 11.750 0.670 ;
      RECT 12.350 0.270 12.750 0.670 ;
      RECT 13.350 0.270 13.750 0.670 ;
      RECT 14.350 0.270 14.750 0.670 ;
      RECT 15.350 0.270 15.750 0.670 ;
      RECT 16.350 0.270 16.750 0.670 ;
      RECT 17.350 0.270 17.750 0.670 ;
      RECT 18.350 0.270 18.750 0.670 ;
      RECT 19.350 0.270 19.750 0.670 ;
      RECT 20.350 0.270 20.750 0.670 ;
      RECT 21.350 0.270 21.750 0.670 ;
      RECT 22.350 0.270 22.750 0.670 ;
      RECT 23.350 0.270 23.750 0.670 ;
      RECT 24.350 0.270 24.750 0.670 ;
      RECT 25.350 0.270 25.750 0.670 ;
      RECT 26.350 0.270 26.750 0.670 ;
      RECT 27.350 0.270 27.750 0.670 ;
      RECT 28.350 0.270 28.750 0.670 ;
      RECT 29.350 0.270 29.750 0.670 ;
      RECT 30.350 0.270 30.750 0.670 ;
      RECT 31.350 0.270 31.750 0.670 ;
      RECT 32.350 0.270 32.750 0.670 ;
      RECT 33.350 0.270 33.750 0.670 ;
      RECT 34.350 0.270 34.750 0.670 ;
      RECT 35.350 0.270 35.750 0.670 ;
      RECT 36.350 0.270 36.750 0.670 ;
      RECT 37.350 0.270 37.750 0.670 ;
      RECT 38.350 0.270 38.750 0.670 ;
      RECT 39.350 0.270 39.750 0.670 ;
      RECT 40.350 0.270 40.750 0.670 ;
      RECT 41.350 0.270 41.750 0.670 ;
      RECT 42.350 0.270 42.750 0.670 ;
      RECT 43.350 0.270 43.750 0.670 ;
      RECT 44.350 0.270 44.750 0.670 ;
      RECT 45.350 0.270 45.750 0.670 ;
      RECT 46.350 0.270 46.750 0.670 ;
      RECT 47.350 0.270 47.750 0.670 ;
      RECT 48.350 0.270 48.750 0.670 ;
      RECT 49.350 0.270 49.750 0.670 ;
      RECT 50.350 0.270 50.750 0.670 ;
      RECT 51.350 0.270 51.750 0.670 ;
      RECT 52.350 0.270 52.750 0.670 ;
      RECT 53.350 0.270 53.750 0.670 ;
      RECT 54.350 0.270 54.750 0.670 ;
      RECT 55.350 0.270 55.750 0.670 ;
      RECT 56.350 0.270 56.750 0.670 ;
      RECT 57.350 0.270 57.750 0.670 ;
      RECT 58.350 0.270 58.750 0.670 ;
      RECT 59.350 0.270 59.750 0.670 ;
      RECT 60.350 0.270 60.750 0.670 ;
      RECT 61.350 0.270 61.750 0.670 ;
      RECT 62.350 0.270 62.750 0.670 ;
      RECT 63.350 0.270 63.750 0.670 ;
      RECT 64.350 0.270 64.750 0.670 ;
      RECT 65.350 0.270 65.750 0.670 ;
    LAYER Metal3 ;
      RECT 5.350 0.270 5.750 0.670 ;
      RECT 6.350 0.270 6.750 0.670 ;
      RECT 7.350 0.270 7.750 0.670 ;
      RECT 8.350 0.270 8.750 0.670 ;
      RECT 9.350 0.270 9.750 0.670 ;
      RECT 10.350 0.270 10.750 0.670 ;
      RECT 11.350 0.270 11.750 0.670 ;
      RECT 12.350 0.270 12.750 0.670 ;
      RECT 13.350 0.270 13.750 0.670 ;
      RECT 14.350 0.270 14.750 0.670 ;
      RECT 15.350 0.270 15.750 0.670 ;
      RECT 16.350 0.270 16.750 0.670 ;
      RECT 17.350 0.270 17.750 0.670 ;
      RECT 18.350 0.270 18.750 0.670 ;
      RECT 19.350 0.270 19.750 0.670 ;
      RECT 20.350 0.270 20.750 0.670 ;
      RECT 21.350 0.270 21.750 0.670 ;
      RECT 22.350 0.270 22.750 0.670 ;
      RECT 23.350 0.270 23.750 0.670 ;
      RECT 24.350 0.270 24.750 0.670 ;
      RECT 25.350 0.270 25.750 0.670 ;
      RECT 26.350 0.270 26.750 0.670 ;
      RECT 27.350 0.270 27.750 0.670 ;
      RECT 28.350 0.270 28.750 0.670 ;
      RECT 29.350 0.270 29.750 0.670 ;
      RECT 30.350 0.270 30.750 0.670 ;
      RECT 31.350 0.270 31.750 0.670 ;
      RECT 32.350 0.270 32.750 0.670 ;
      RECT 33.350 0.270 33.750 0.670 ;
      RECT 34.350 0.270 34.750 0.670 ;
      RECT 35.350 0.270 35.750 0.670 ;
      RECT 36.350 0.270 36.750 0.670 ;
      RECT 37.350 0.270 37.750 0.670 ;
      RECT 38.350 0.270 38.750 0.670 ;
      RECT 39.350 0.270 39.750 0.670 ;
      RECT 40.350 0.270 40.750 0.670 ;
      RECT 41.350 0.270 41.750 0.670 ;
      RECT 42.350 0.270 42.750 0.670 ;
      RECT 43.350 0.270 43.750 0.670 ;
      RECT 44.350 0.270 44.750 0.670 ;
      RECT 45.350 0.270 45.750 0.670 ;
      RECT 46.350 0.270 46.750 0.670 ;
      RECT 47.350 0.270 47.750 0.670 ;
      RECT 48.350 0.270 48.750 0.670 ;
      RECT 49.350 0.270 49.750 0.670 ;
      RECT 50.350 0.270 50.750 0.670 ;
      RECT 51.350 0.270 51.750 0.670 ;
      RECT 52.350 0.270 52.750 0.670 ;
      RECT 53.350 0.270 53.750 0.670 ;
      RECT 54.350 0.270 54.750 0.670 ;
      RECT 55.350 0.270 55.750 0.670 ;
      RECT 56.350 0.270 56.750 0.670 ;
      RECT 57.350 0.270 57.750 0.670 ;
      RECT 58.350 0.270 58.750 0.670 ;
      RECT 59.350 0.270 59.750 0.670 ;
      RECT 60.350 0.270 60.750 0.670 ;
      RECT 61.350 0.270 61.750 0.670 ;
      RECT 62.350 0.270 62.750 0.670 ;
      RECT 63.350 0.270 63.750 0.670 ;
      RECT 64.350 0.270 64.750 0.670 ;
      RECT 65.350 0.270 65.750 0.670 ;
    LAYER Metal4 ;
      RECT 5.350 0.270 5.750 0.670 ;
      RECT 6.350 0.270 6.750 0.670 ;
      RECT 7.350 0.270 7.750 0.670 ;
      RECT 8.350 0.270 8.750 0.670 ;
      RECT 9.350 0.270 9.750 0.670 ;
      RECT 10.350 0.270 10.750 0.670 ;
      RECT 11.350 0.270 11.750 0.670 ;
      RECT 12.350 0.270 12.750 0.670 ;
      RECT 13.350 0.270 13.750 0.670 ;
      RECT 14.350 0.270 14.750 0.670 ;
      RECT 15.350 0.270 15.750 0.670 ;
      RECT 16.350 0.270 16.750 0.670 ;
      RECT 17.350 0.270 17.750 0.670 ;
      RECT 18.350 0.270 18.750 0.670 ;
      RECT 19.350 0.270 19.750 0.670 ;
      RECT 20.350 0.270 20.750 0.670 ;
      RECT 21.350 0.270 21.750 0.670 ;
      RECT 22.350 0.270 22.750 0.670 ;
      RECT 23.350 0.270 23.750 0.670 ;
      RECT 24.350 0.270 24.750 0.670 ;
      RECT 25.350 0.270 25.750 0.670 ;
      RECT 26.350 0.270 26.750 0.670 ;
      RECT 27.350 0.270 27.750 0.670 ;
      RECT 28.350 0.270 28.750 0.670 ;
      RECT 29.350 0.270 29.750 0.670 ;
      RECT 30.350 0.270 30.750 0.670 ;
      RECT 31.350 0.270 31.750 0.670 ;
      RECT 32.350 0.270 32.750 0.670 ;
      RECT 33.350 0.270 33.750 0.670 ;
      RECT 34.350 0.270 34.750 0.670 ;
      RECT 35.350 0.270 35.750 0.670 ;
      RECT 36.350 0.270 36.750 0.670 ;
      RECT 37.350 0.270 37.750 0.670 ;
      RECT 38.350 0.270 38.750 0.670 ;
      RECT 39.350 0.270 39.750 0.670 ;
      RECT 40.350 0.270 40.750 0.670 ;
      RECT 41.350 0.270 41.750 0.670 ;
      RECT 42.350 0.270 42.750 0.670 ;
      RECT 43.350 0.270 43.750 0.670 ;
      RECT 44.350 0.270 44.750 0.670 ;
      RECT 45.350 0.270 45.750 0.670 ;
      RECT 46.350 0.270 46.750 0.670 ;
      RECT 47.350 0.270 47.750 0.670 ;
      RECT 48.350 0.270 48.750 0.670 ;
      RECT 49.350 0.270 49.750 0.670 ;
      RECT 50.350 0.270 50.750 0.670 ;
      RECT 51.350 0.270 51.750 0.670 ;
      RECT 52.350 0.270 52.750 0.670 ;
      RECT 53.350 0.270 53.750 0.670 ;
      RECT 54.350 0.270 54.750 0.670 ;
      RECT 55.350 0.270 55.750 0.670 ;
      RECT 56.350 0.270 56.750 0.670 ;
      RECT 57.350 0.270 57.750 0.670 ;
      RECT 58.350 0.270 58.750 0.670 ;
      RECT 59.350 0.270 59.750 0.670 ;
      RECT 60.350 0.270 60.750 0.670 ;
      RECT 61.350 0.270 61.750 0.670 ;
      RECT 62.350 0.270 62.750 0.670 ;
      RECT 63.350 0.270 63.750 0.670 ;
      RECT 64.350 0.270 64.750 0.670 ;
      RECT 65.350 0.270 65.750 0.670 ;
    LAYER Metal5 ;
      RECT 5.030 0.030 66.070 76.070 ;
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
