VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO res_rhigh_odd
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN res_rhigh_odd 0 0 ;
  SIZE 7.320 BY 20.570 ;
  PIN A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.995 1.710 3.460 2.370 ;
    END
  END A
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.860 1.710 4.325 2.370 ;
    END
  END B
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 7.290 0.910 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.910 0.910 2.110 ;
      RECT 6.410 0.910 7.290 2.110 ;
      RECT 0.030 2.110 2.595 2.370 ;
      RECT 4.725 2.110 7.290 2.370 ;
      RECT 0.030 2.370 0.910 18.200 ;
      RECT 6.410 2.370 7.290 18.200 ;
      RECT 0.030 18.200 2.595 18.460 ;
      RECT 2.995 18.200 4.325 18.460 ;
      RECT 4.725 18.200 7.290 18.460 ;
      RECT 0.030 18.460 0.910 19.660 ;
      RECT 6.410 18.460 7.290 19.660 ;
      RECT 0.030 19.660 7.290 20.540 ;
  END
END res_rhigh_odd

END LIBRARY
