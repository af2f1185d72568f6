VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO cap_3p
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cap_3p 0 0 ;
  SIZE 49.690 BY 49.690 ;
  PIN V1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 2.450 2.450 47.240 47.240 ;
    END
  END V1
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 49.660 0.910 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.910 0.910 48.780 ;
      RECT 48.780 0.910 49.660 48.780 ;
      RECT 0.030 48.780 49.660 49.660 ;
    LAYER Metal2 ;
      RECT 2.645 0.270 3.045 0.670 ;
      RECT 3.645 0.270 4.045 0.670 ;
      RECT 4.645 0.270 5.045 0.670 ;
      RECT 5.645 0.270 6.045 0.670 ;
      RECT 6.645 0.270 7.045 0.670 ;
      RECT 7.645 0.270 8.045 0.670 ;
      RECT 8.645 0.270 9.045 0.670 ;
      RECT 9.645 0.270 10.045 0.670 ;
      RECT 10.645 0.270 11.045 0.670 ;
      RECT 11.645 0.270 12.045 0.670 ;
      RECT 12.645 0.270 13.045 0.670 ;
      RECT 13.645 0.270 14.045 0.670 ;
      RECT 14.645 0.270 15.045 0.670 ;
      RECT 15.645 0.270 16.045 0.670 ;
      RECT 16.645 0.270 17.045 0.670 ;
      RECT 17.645 0.270 18.045 0.670 ;
      RECT 18.645 0.270 19.045 0.670 ;
      RECT 19.645 0.270 20.045 0.670 ;
      RECT 20.645 0.270 21.045 0.670 ;
      RECT 21.645 0.270 22.045 0.670 ;
      RECT 22.645 0.270 23.045 0.670 ;
      RECT 23.645 0.270 24.045 0.670 ;
      RECT 24.645 0.270 25.045 0.670 ;
      RECT 25.645 0.270 26.045 0.670 ;
      RECT 26.645 0.270 27.045 0.670 ;
      RECT 27.645 0.270 28.045 0.670 ;
      RECT 28.645 0.270 29.045 0.670 ;
      RECT 29.645 0.270 30.045 0.670 ;
      RECT 30.645 0.270 31.045 0.670 ;
      RECT 31.645 0.270 32.045 0.670 ;
      RECT 32.645 0.270 33.045 0.670 ;
      RECT 33.645 0.270 34.045 0.670 ;
      RECT 34.645 0.270 35.045 0.670 ;
      RECT 35.645 0.270 36.045 0.670 ;
      RECT 36.645 0.270 37.045 0.670 ;
      RECT 37.645 0.270 38.045 0.670 ;
      RECT 38.645 0.270 39.045 0.670 ;
      RECT 39.645 0.270 40.045 0.670 ;
      RECT 40.645 0.270 41.045 0.670 ;
      RECT 41.645 0.270 42.045 0.670 ;
      RECT 42.645 0.270 43.045 0.670 ;
      RECT 43.645 0.270 44.045 0.670 ;
      RECT 44.645 0.270 45.045 0.670 ;
      RECT 45.645 0.270 46.045 0.670 ;
      RECT 46.645 0.270 47.045 0.670 ;
    LAYER Metal3 ;
      RECT 2.645 0.270 3.045 0.670 ;
      RECT 3.645 0.270 4.045 0.670 ;
      RECT 4.645 0.270 5.045 0.670 ;
      RECT 5.645 0.270 6.045 0.670 ;
      RECT 6.645 0.270 7.045 0.670 ;
      RECT 7.645 0.270 8.045 0.670 ;
      RECT 8.645 0.270 9.045 0.670 ;
      RECT 9.645 0.270 10.045 0.670 ;
      RECT 10.645 0.270 11.045 0.670 ;
      RECT 11.645 0.270 12.045 0.670 ;
      RECT 12.645 0.270 13.045 0.670 ;
      RECT 13.645 0.270 14.045 0.670 ;
      RECT 14.645 0.270 15.045 0.670 ;
      RECT 15.645 0.270 16.045 0.670 ;
      RECT 16.645 0.270 17.045 0.670 ;
      RECT 17.645 0.270 18.045 0.670 ;
      RECT 18.645 0.270 19.045 0.670 ;
      RECT 19.645 0.270 20.045 0.670 ;
      RECT 20.645 0.270 21.045 0.670 ;
      RECT 21.645 0.270 22.045 0.670 ;
      RECT 22.645 0.270 23.045 0.670 ;
      RECT 23.645 0.270 24.045 0.670 ;
      RECT 24.645 0.270 25.045 0.670 ;
      RECT 25.645 0.270 26.045 0.670 ;
      RECT 26.645 0.270 27.045 0.670 ;
      RECT 27.645 0.270 28.045 0.670 ;
      RECT 28.645 0.270 29.045 0.670 ;
      RECT 29.645 0.270 30.045 0.670 ;
      RECT 30.645 0.270 31.045 0.670 ;
      RECT 31.645 0.270 32.045 0.670 ;
      RECT 32.645 0.270 33.045 0.670 ;
      RECT 33.645 0.270 34.045 0.670 ;
      RECT 34.645 0.270 35.045 0.670 ;
      RECT 35.645 0.270 36.045 0.670 ;
      RECT 36.645 0.270 37.045 0.670 ;
      RECT 37.645 0.270 38.045 0.670 ;
      RECT 38.645 0.270 39.045 0.670 ;
      RECT 39.645 0.270 40.045 0.670 ;
      RECT 40.645 0.270 41.045 0.670 ;
      RECT 41.645 0.270 42.045 0.670 ;
      RECT 42.645 0.270 43.045 0.670 ;
      RECT 43.645 0.270 44.045 0.670 ;
      RECT 44.645 0.270 45.045 0.670 ;
      RECT 45.645 0.270 46.045 0.670 ;
      RECT 46.645 0.270 47.045 0.670 ;
    LAYER Metal4 ;
      RECT 2.645 0.270 3.045 0.670 ;
      RECT 3.645 0.270 4.045 0.670 ;
      RECT 4.645 0.270 5.045 0.670 ;
      RECT 5.645 0.270 6.045 0.670 ;
      RECT 6.645 0.270 7.045 0.670 ;
      RECT 7.645 0.270 8.045 0.670 ;
      RECT 8.645 0.270 9.045 0.670 ;
      RECT 9.645 0.270 10.045 0.670 ;
      RECT 10.645 0.270 11.045 0.670 ;
      RECT 11.645 0.270 12.045 0.670 ;
      RECT 12.645 0.270 13.045 0.670 ;
      RECT 13.645 0.270 14.045 0.670 ;
      RECT 14.645 0.270 15.045 0.670 ;
      RECT 15.645 0.270 16.045 0.670 ;
      RECT 16.645 0.270 17.045 0.670 ;
      RECT 17.645 0.270 18.045 0.670 ;
      RECT 18.645 0.270 19.045 0.670 ;
      RECT 19.645 0.270 20.045 0.670 ;
      RECT 20.645 0.270 21.045 0.670 ;
      RECT 21.645 0.270 22.045 0.670 ;
      RECT 22.645 0.270 23.045 0.670 ;
      RECT 23.645 0.270 24.045 0.670 ;
      RECT 24.645 0.270 25.045 0.670 ;
      RECT 25.645 0.270 26.045 0.670 ;
      RECT 26.645 0.270 27.045 0.670 ;
      RECT 27.645 0.270 28.045 0.670 ;
      RECT 28.645 0.270 29.045 0.670 ;
      RECT 29.645 0.270 30.045 0.670 ;
      RECT 30.645 0.270 31.045 0.670 ;
      RECT 31.645 0.270 32.045 0.670 ;
      RECT 32.645 0.270 33.045 0.670 ;
      RECT 33.645 0.270 34.045 0.670 ;
      RECT 34.645 0.270 35.045 0.670 ;
      RECT 35.645 0.270 36.045 0.670 ;
      RECT 36.645 0.270 37.045 0.670 ;
      RECT 37.645 0.270 38.045 0.670 ;
      RECT 38.645 0.270 39.045 0.670 ;
      RECT 39.645 0.270 40.045 0.670 ;
      RECT 40.645 0.270 41.045 0.670 ;
      RECT 41.645 0.270 42.045 0.670 ;
      RECT 42.645 0.270 43.045 0.670 ;
      RECT 43.645 0.270 44.045 0.670 ;
      RECT 44.645 0.270 45.045 0.670 ;
      RECT 45.645 0.270 46.045 0.670 ;
      RECT 46.645 0.270 47.045 0.670 ;
    LAYER Metal5 ;
      RECT 1.910 0.030 47.780 47.780 ;
  END
END cap_3p

END LIBRARY
