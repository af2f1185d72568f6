VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO cap_10p
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cap_10p 0 0 ;
  SIZE 87.760 BY 87.760 ;
  PIN VOUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 2.450 2.450 85.310 85.310 ;
    END
  END VOUT
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 87.730 0.910 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.910 0.910 86.850 ;
      RECT 86.850 0.910 87.730 86.850 ;
      RECT 0.030 86.850 87.730 87.730 ;
    LAYER Metal2 ;
      RECT 2.680 0.270 3.080 0.670 ;
      RECT 3.680 0.270 4.080 0.670 ;
      RECT 4.680 0.270 5.080 0.670 ;
      RECT 5.680 0.270 6.080 0.670 ;
      RECT 6.680 0.270 7.080 0.670 ;
      RECT 7.680 0.270 8.080 0.670 ;
      RECT 8.680 0.270 9.080 0.670 ;
      RECT 9.680 0.270 10.080 0.670 ;
      RECT 10.680 0.270 11.080 0.670 ;
      RECT 11.680 0.270 12.080 0.670 ;
      RECT 12.680 0.270 13.080 0.670 ;
      RECT 13.680 0.270 14.080 0.670 ;
      RECT 14.680 0.270 15.080 0.670 ;
      RECT 15.680 0.270 16.080 0.670 ;
      RECT 16.680 0.270 17.080 0.670 ;
      RECT 17.680 0.270 18.080 0.670 ;
      RECT 18.680 0.270 19.080 0.670 ;
      RECT 19.680 0.270 20.080 0.670 ;
      RECT 20.680 0.270 21.080 0.670 ;
      RECT 21.680 0.270 22.080 0.670 ;
      RECT 22.680 0.270 23.080 0.670 ;
      RECT 23.680 0.270 24.080 0.670 ;
      RECT 24.680 0.270 25.080 0.670 ;
      RECT 25.680 0.270 26.080 0.670 ;
      RECT 26.680 0.270 27.080 0.670 ;
      RECT 27.680 0.270 28.080 0.670 ;
      RECT 28.680 0.270 29.080 0.670 ;
      RECT 29.680 0.270 30.080 0.670 ;
      RECT 30.680 0.270 31.080 0.670 ;
      RECT 31.680 0.270 32.080 0.670 ;
      RECT 32.680 0.270 33.080 0.670 ;
      RECT 33.680 0.270 34.080 0.670 ;
      RECT 34.680 0.270 35.080 0.670 ;
      RECT 35.680 0.270 36.080 0.670 ;
      RECT 36.680 0.270 37.080 0.670 ;
      RECT 37.680 0.270 38.080 0.670 ;
      RECT 38.680 0.270 39.080 0.670 ;
      RECT 39.680 0.270 40.080 0.670 ;
      RECT 40.680 0.270 41.080 0.670 ;
      RECT 41.680 0.270 42.080 0.670 ;
      RECT 42.680 0.270 43.080 0.670 ;
      RECT 43.680 0.270 44.080 0.670 ;
      RECT 44.680 0.270 45.080 0.670 ;
      RECT 45.680 0.270 46.080 0.670 ;
      RECT 46.680 0.270 47.080 0.670 ;
      RECT 47.680 0.270 48.080 0.670 ;
      RECT 48.680 0.270 49.080 0.670 ;
      RECT 49.680 0.270 50.080 0.670 ;
      RECT 50.680 0.270 51.080 0.670 ;
      RECT 51.680 0.270 52.080 0.670 ;
      RECT 52.680 0.270 53.080 0.670 ;
      RECT 53.680 0.270 54.080 0.670 ;
      RECT 54.680 0.270 55.080 0.670 ;
      RECT 55.680 0.270 56.080 0.670 ;
      RECT 56.680 0.270 57.080 0.670 ;
      RECT 57.680 0.270 58.080 0.670 ;
      RECT 58.680 0.270 59.080 0.670 ;
      RECT 59.680 0.270 60.080 0.670 ;
      RECT 60.680 0.270 61.080 0.670 ;
      RECT 61.680 0.270 62.080 0.670 ;
      RECT 62.680 0.270 63.080 0.670 ;
      RECT 63.680 0.270 64.080 0.670 ;
      RECT 64.680 0.270 65.080 0.670 ;
      RECT 65.680 0.270 66.080 0.670 ;
      RECT 66.680 0.270 67.080 0.670 ;
      RECT 67.680 0.270 68.080 0.670 ;
      RECT 68.680 0.270 69.080 0.670 ;
      RECT 69.680 0.270 70.080 0.670 ;
      RECT 70.680 0.270 71.080 0.670 ;
      RECT 71.680 0.270 72.080 0.670 ;
      RECT 72.680 0.270 73.080 0.670 ;
      RECT 73.680 0.270 74.080 0.670 ;
      RECT 74.680 0.270 75.080 0.670 ;
      RECT 75.680 0.270 76.080 0.670 ;
      RECT 76.680 0.270 77.080 0.670 ;
      RECT 77.680 0.270 78.080 0.670 ;
      RECT 78.680 0.270 79.080 0.670 ;
      RECT 79.680 0.270 80.080 0.670 ;
      RECT 80.680 0.270 81.080 0.670 ;
      RECT 81.680 0.270 82.080 0.670 ;
      RECT 82.680 0.270 83.080 0.670 ;
      RECT 83.680 0.270 84.080 0.670 ;
      RECT 84.680 0.270 85.080 0.670 ;
    LAYER Metal3 ;
      RECT 2.680 0.270 3.080 0.670 ;
      RECT 3.680 0.270 4.080 0.670 ;
      RECT 4.680 0.270 5.080 0.670 ;
      RECT 5.680 0.270 6.080 0.670 ;
      RECT 6.680 0.270 7.080 0.670 ;
      RECT 7.680 0.270 8.080 0.670 ;
      RECT 8.680 0.270 9.080 0.670 ;
      RECT 9.680 0.270 10.080 0.670 ;
      RECT 10.680 0.270 11.080 0.670 ;
      RECT 11.680 0.270 12.080 0.670 ;
      RECT 12.680 0.270 13.080 0.670 ;
      RECT 13.680 0.270 14.080 0.670 ;
      RECT 14.680 0.270 15.080 0.670 ;
      RECT 15.680 0.270 16.080 0.670 ;
      RECT 16.680 0.270 17.080 0.670 ;
      RECT 17.680 0.270 18.080 0.670 ;
      RECT 18.680 0.270 19.080 0.670 ;
      RECT 19.680 0.270 20.080 0.670 ;
      RECT 20.680 0.270 21.080 0.670 ;
      RECT 21.680 0.270 22.080 0.670 ;
      RECT 22.680 0.270 23.080 0.670 ;
      RECT 23.680 0.270 24.080 0.670 ;
      RECT 24.680 0.270 25.080 0.670 ;
      RECT 25.680 0.270 26.080 0.670 ;
      RECT 26.680 0.270 27.080 0.670 ;
      RECT 27.680 0.270 28.080 0.670 ;
      RECT 28.680 0.270 29.080 0.670 ;
      RECT 29.680 0.270 30.080 0.670 ;
      RECT 30.680 0.270 31.080 0.670 ;
      RECT 31.680 0.270 32.080 0.670 ;
      RECT 32.680 0.270 33.080 0.670 ;
      RECT 33.680 0.270 34.080 0.670 ;
      RECT 34.680 0.270 35.080 0.670 ;
      RECT 35.680 0.270 36.080 0.670 ;
      RECT 36.680 0.270 37.080 0.670 ;
      RECT 37.680 0.270 38.080 0.670 ;
      RECT 38.680 0.270 39.080 0.670 ;
      RECT 39.680 0.270 40.080 0.670 ;
      RECT 40.680 0.270 41.080 0.670 ;
      RECT 41.680 0.270 42.080 0.670 ;
      RECT 42.680 0.270 43.080 0.670 ;
      RECT 43.680 0.270 44.080 0.670 ;
      RECT 44.680 0.270 45.080 0.670 ;
      RECT 45.680 0.270 46.080 0.670 ;
      RECT 46.680 0.270 47.080 0.670 ;
      RECT 47.680 0.270 48.080 0.670 ;
      RECT 48.680 0.270 49.080 0.670 ;
      RECT 49.680 0.270 50.080 0.670 ;
      RECT 50.680 0.270 51.080 0.670 ;
      RECT 51.680 0.270 52.080 0.670 ;
      RECT 52.680 0.270 53.080 0.670 ;
      RECT 53.680 0.270 54.080 0.670 ;
      RECT 54.680 0.270 55.080 0.670 ;
      RECT 55.680 0.270 56.080 0.670 ;
      RECT 56.680 0.270 57.080 0.670 ;
      RECT 57.680 0.270 58.080 0.670 ;
      RECT 58.680 0.270 59.080 0.670 ;
      RECT 59.680 0.270 60.080 0.670 ;
      RECT 60.680 0.270 61.080 0.670 ;
      RECT 61.680 0.270 62.080 0.670 ;
      RECT 62.680 0.270 63.080 0.670 ;
      RECT 63.680 0.270 64.080 0.670 ;
      RECT 64.680 0.270 65.080 0.670 ;
      RECT 65.680 0.270 66.080 0.670 ;
      RECT 66.680 0.270 67.080 0.670 ;
      RECT 67.680 0.270 68.080 0.670 ;
      RECT 68.680 0.270 69.080 0.670 ;
      RECT 69.680 0.270 70.080 0.670 ;
      RECT 70.680 0.270 71.080 0.670 ;
      RECT 71.680 0.270 72.080 0.670 ;
      RECT 72.680 0.270 73.080 0.670 ;
      RECT 73.680 0.270 74.080 0.670 ;
      RECT 74.680 0.270 75.080 0.670 ;
      RECT 75.680 0.270 76.080 0.670 ;
      RECT 76.680 0.270 77.080 0.670 ;
      RECT 77.680 0.270 78.080 0.670 ;
      RECT 78.680 0.270 79.080 0.670 ;
      RECT 79.680 0.270 80.080 0.670 ;
      RECT 80.680 0.270 81.080 0.670 ;
      RECT 81.680 0.270 82.080 0.670 ;
      RECT 82.680 0.270 83.080 0.670 ;
      RECT 83.680 0.270 84.080 0.670 ;
      RECT 84.680 0.270 85.080 0.670 ;
    LAYER Metal4 ;
      RECT 2.680 0.270 3.080 0.670 ;
      RECT 3.680 0.270 4.080 0.670 ;
      RECT 4.680 0.270 5.080 0.670 ;
      RECT 5.680 0.270 6.080 0.670 ;
      RECT 6.680 0.270 7.080 0.670 ;
      RECT 7.680 0.270 8.080 0.670 ;
      RECT 8.680 0.270 9.080 0.670 ;
      RECT 9.680 0.270 10.080 0.670 ;
      RECT 10.680 0.270 11.080 0.670 ;
      RECT 11.680 0.270 12.080 0.670 ;
      RECT 12.680 0.270 13.080 0.670 ;
      RECT 13.680 0.270 14.080 0.670 ;
      RECT 14.680 0.270 15.080 0.670 ;
      RECT 15.680 0.270 16.080 0.670 ;
      RECT 16.680 0.270 17.080 0.670 ;
      RECT 17.680 0.270 18.080 0.670 ;
      RECT 18.680 0.270 19.080 0.670 ;
      RECT 19.680 0.270 20.080 0.670 ;
      RECT 20.680 0.270 21.080 0.670 ;
      RECT 21.680 0.270 22.080 0.670 ;
      RECT 22.680 0.270 23.080 0.670 ;
      RECT 23.680 0.270 24.080 0.670 ;
      RECT 24.680 0.270 25.080 0.670 ;
      RECT 25.680 0.270 26.080 0.670 ;
      RECT 26.680 0.270 27.080 0.670 ;
      RECT 27.680 0.270 28.080 0.670 ;
      RECT 28.680 0.270 29.080 0.670 ;
      RECT 29.680 0.270 30.080 0.670 ;
      RECT 30.680 0.270 31.080 0.670 ;
      RECT 31.680 0.270 32.080 0.670 ;
      RECT 32.680 0.270 33.080 0.670 ;
      RECT 33.680 0.270 34.080 0.670 ;
      RECT 34.680 0.270 35.080 0.670 ;
      RECT 35.680 0.270 36.080 0.670 ;
      RECT 36.680 0.270 37.080 0.670 ;
      RECT 37.680 0.270 38.080 0.670 ;
      RECT 38.680 0.270 39.080 0.670 ;
      RECT 39.680 0.270 40.080 0.670 ;
      RECT 40.680 0.270 41.080 0.670 ;
      RECT 41.680 0.270 42.080 0.670 ;
      RECT 42.680 0.270 43.080 0.670 ;
      RECT 43.680 0.270 44.080 0.670 ;
      RECT 44.680 0.270 45.080 0.670 ;
      RECT 45.680 0.270 46.080 0.670 ;
      RECT 46.680 0.270 47.080 0.670 ;
      RECT 47.680 0.270 48.080 0.670 ;
      RECT 48.680 0.270 49.080 0.670 ;
      RECT 49.680 0.270 50.080 0.670 ;
      RECT 50.680 0.270 51.080 0.670 ;
      RECT 51.680 0.270 52.080 0.670 ;
      RECT 52.680 0.270 53.080 0.670 ;
      RECT 53.680 0.270 54.080 0.670 ;
      RECT 54.680 0.270 55.080 0.670 ;
      RECT 55.680 0.270 56.080 0.670 ;
      RECT 56.680 0.270 57.080 0.670 ;
      RECT 57.680 0.270 58.080 0.670 ;
      RECT 58.680 0.270 59.080 0.670 ;
      RECT 59.680 0.270 60.080 0.670 ;
      RECT 60.680 0.270 61.080 0.670 ;
      RECT 61.680 0.270 62.080 0.670 ;
      RECT 62.680 0.270 63.080 0.670 ;
      RECT 63.680 0.270 64.080 0.670 ;
      RECT 64.680 0.270 65.080 0.670 ;
      RECT 65.680 0.270 66.080 0.670 ;
      RECT 66.680 0.270 67.080 0.670 ;
      RECT 67.680 0.270 68.080 0.670 ;
      RECT 68.680 0.270 69.080 0.670 ;
      RECT 69.680 0.270 70.080 0.670 ;
      RECT 70.680 0.270 71.080 0.670 ;
      RECT 71.680 0.270 72.080 0.670 ;
      RECT 72.680 0.270 73.080 0.670 ;
      RECT 73.680 0.270 74.080 0.670 ;
      RECT 74.680 0.270 75.080 0.670 ;
      RECT 75.680 0.270 76.080 0.670 ;
      RECT 76.680 0.270 77.080 0.670 ;
      RECT 77.680 0.270 78.080 0.670 ;
      RECT 78.680 0.270 79.080 0.670 ;
      RECT 79.680 0.270 80.080 0.670 ;
      RECT 80.680 0.270 81.080 0.670 ;
      RECT 81.680 0.270 82.080 0.670 ;
      RECT 82.680 0.270 83.080 0.670 ;
      RECT 83.680 0.270 84.080 0.670 ;
      RECT 84.680 0.270 85.080 0.670 ;
    LAYER Metal5 ;
      RECT 1.910 0.030 85.850 85.850 ;
  END
END cap_10p

END LIBRARY
