VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO res_rhigh_100k
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN res_rhigh_100k 0 0 ;
  SIZE 13.380 BY 18.460 ;
  PIN VDD
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.490 1.710 4.450 2.370 ;
    END
  END VDD
  PIN VS2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.930 16.090 9.890 16.750 ;
    END
  END VS2
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 13.350 0.910 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.910 0.910 2.110 ;
      RECT 12.470 0.910 13.350 2.110 ;
      RECT 0.030 2.110 3.090 2.370 ;
      RECT 4.850 2.110 7.170 2.370 ;
      RECT 7.570 2.110 9.890 2.370 ;
      RECT 10.290 2.110 13.350 2.370 ;
      RECT 0.030 2.370 0.910 16.090 ;
      RECT 12.470 2.370 13.350 16.090 ;
      RECT 0.030 16.090 3.090 16.350 ;
      RECT 3.490 16.090 5.810 16.350 ;
      RECT 6.210 16.090 8.530 16.350 ;
      RECT 10.290 16.090 13.350 16.350 ;
      RECT 0.030 16.350 0.910 17.550 ;
      RECT 12.470 16.350 13.350 17.550 ;
      RECT 0.030 17.550 13.350 18.430 ;
  END
END res_rhigh_100k

END LIBRARY
