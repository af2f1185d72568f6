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
  SIZE 20.180 BY 19.810 ;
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
        RECT 15.730 1.710 16.690 2.370 ;
    END
  END V1
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 20.150 0.910 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.910 0.910 2.110 ;
      RECT 19.270 0.910 20.150 2.110 ;
      RECT 0.030 2.110 3.090 2.370 ;
      RECT 4.850 2.110 7.170 2.370 ;
      RECT 7.570 2.110 9.890 2.370 ;
      RECT 10.290 2.110 12.610 2.370 ;
      RECT 13.010 2.110 15.330 2.370 ;
      RECT 17.090 2.110 20.150 2.370 ;
      RECT 0.030 2.370 0.910 17.440 ;
      RECT 19.270 2.370 20.150 17.440 ;
      RECT 0.030 17.440 3.090 17.700 ;
      RECT 3.490 17.440 5.810 17.700 ;
      RECT 6.210 17.440 8.530 17.700 ;
      RECT 8.930 17.440 11.250 17.700 ;
      RECT 11.650 17.440 13.970 17.700 ;
      RECT 14.370 17.440 16.690 17.700 ;
      RECT 17.090 17.440 20.150 17.700 ;
      RECT 0.030 17.700 0.910 18.900 ;
      RECT 19.270 17.700 20.150 18.900 ;
      RECT 0.030 18.900 20.150 19.780 ;
  END
END res_rhigh_r1

END LIBRARY
