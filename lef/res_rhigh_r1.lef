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
  SIZE 18.820 BY 18.610 ;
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
        RECT 14.370 16.240 15.330 16.900 ;
    END
  END V1
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 18.790 0.910 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.910 0.910 2.110 ;
      RECT 17.910 0.910 18.790 2.110 ;
      RECT 0.030 2.110 3.090 2.370 ;
      RECT 4.850 2.110 7.170 2.370 ;
      RECT 7.570 2.110 9.890 2.370 ;
      RECT 10.290 2.110 12.610 2.370 ;
      RECT 13.010 2.110 15.330 2.370 ;
      RECT 15.730 2.110 18.790 2.370 ;
      RECT 0.030 2.370 0.910 16.240 ;
      RECT 17.910 2.370 18.790 16.240 ;
      RECT 0.030 16.240 3.090 16.500 ;
      RECT 3.490 16.240 5.810 16.500 ;
      RECT 6.210 16.240 8.530 16.500 ;
      RECT 8.930 16.240 11.250 16.500 ;
      RECT 11.650 16.240 13.970 16.500 ;
      RECT 15.730 16.240 18.790 16.500 ;
      RECT 0.030 16.500 0.910 17.700 ;
      RECT 17.910 16.500 18.790 17.700 ;
      RECT 0.030 17.700 18.790 18.580 ;
  END
END res_rhigh_r1

END LIBRARY
