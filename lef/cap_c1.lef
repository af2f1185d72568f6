VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO cap_c1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cap_c1 0 0 ;
  SIZE 15.120 BY 15.120 ;
  PIN V1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 2.450 2.450 12.670 12.670 ;
    END
  END V1
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 15.090 0.910 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.910 0.910 14.210 ;
      RECT 14.210 0.910 15.090 14.210 ;
      RECT 0.030 14.210 15.090 15.090 ;
    LAYER Metal2 ;
      RECT 2.360 0.270 2.760 0.670 ;
      RECT 3.360 0.270 3.760 0.670 ;
      RECT 4.360 0.270 4.760 0.670 ;
      RECT 5.360 0.270 5.760 0.670 ;
      RECT 6.360 0.270 6.760 0.670 ;
      RECT 7.360 0.270 7.760 0.670 ;
      RECT 8.360 0.270 8.760 0.670 ;
      RECT 9.360 0.270 9.760 0.670 ;
      RECT 10.360 0.270 10.760 0.670 ;
      RECT 11.360 0.270 11.760 0.670 ;
      RECT 12.360 0.270 12.760 0.670 ;
    LAYER Metal3 ;
      RECT 2.360 0.270 2.760 0.670 ;
      RECT 3.360 0.270 3.760 0.670 ;
      RECT 4.360 0.270 4.760 0.670 ;
      RECT 5.360 0.270 5.760 0.670 ;
      RECT 6.360 0.270 6.760 0.670 ;
      RECT 7.360 0.270 7.760 0.670 ;
      RECT 8.360 0.270 8.760 0.670 ;
      RECT 9.360 0.270 9.760 0.670 ;
      RECT 10.360 0.270 10.760 0.670 ;
      RECT 11.360 0.270 11.760 0.670 ;
      RECT 12.360 0.270 12.760 0.670 ;
    LAYER Metal4 ;
      RECT 2.360 0.270 2.760 0.670 ;
      RECT 3.360 0.270 3.760 0.670 ;
      RECT 4.360 0.270 4.760 0.670 ;
      RECT 5.360 0.270 5.760 0.670 ;
      RECT 6.360 0.270 6.760 0.670 ;
      RECT 7.360 0.270 7.760 0.670 ;
      RECT 8.360 0.270 8.760 0.670 ;
      RECT 9.360 0.270 9.760 0.670 ;
      RECT 10.360 0.270 10.760 0.670 ;
      RECT 11.360 0.270 11.760 0.670 ;
      RECT 12.360 0.270 12.760 0.670 ;
    LAYER Metal5 ;
      RECT 1.910 0.030 13.210 13.210 ;
  END
END cap_c1

END LIBRARY
