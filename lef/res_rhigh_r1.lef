VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO res_rhigh_r1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN res_rhigh_r1 0 0 ;
  SIZE 17.460 BY 18.460 ;
  PIN VDD
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.490 1.710 4.450 2.370 ;
    END
  END VDD
  PIN V1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 13.010 1.710 13.970 2.370 ;
    END
  END V1
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 17.430 0.910 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.910 0.910 2.110 ;
      RECT 16.550 0.910 17.430 2.110 ;
      RECT 0.030 2.110 3.090 2.370 ;
      RECT 4.850 2.110 7.170 2.370 ;
      RECT 7.570 2.110 9.890 2.370 ;
      RECT 10.290 2.110 12.610 2.370 ;
      RECT 14.370 2.110 17.430 2.370 ;
      RECT 0.030 2.370 0.910 16.090 ;
      RECT 16.550 2.370 17.430 16.090 ;
      RECT 0.030 16.090 3.090 16.350 ;
      RECT 3.490 16.090 5.810 16.350 ;
      RECT 6.210 16.090 8.530 16.350 ;
      RECT 8.930 16.090 11.250 16.350 ;
      RECT 11.650 16.090 13.970 16.350 ;
      RECT 14.370 16.090 17.430 16.350 ;
      RECT 0.030 16.350 0.910 17.550 ;
      RECT 16.550 16.350 17.430 17.550 ;
      RECT 0.030 17.550 17.430 18.430 ;
  END
END res_rhigh_r1

END LIBRARY
