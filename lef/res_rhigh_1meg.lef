VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO res_rhigh_1meg
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN res_rhigh_1meg 0 0 ;
  SIZE 37.860 BY 34.340 ;
  PIN VOUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.490 1.710 4.450 2.370 ;
    END
  END VOUT
  PIN R2L
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 33.410 31.970 34.370 32.630 ;
    END
  END R2L
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 37.830 0.910 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.910 0.910 2.110 ;
      RECT 36.950 0.910 37.830 2.110 ;
      RECT 0.030 2.110 3.090 2.370 ;
      RECT 4.850 2.110 7.170 2.370 ;
      RECT 7.570 2.110 9.890 2.370 ;
      RECT 10.290 2.110 12.610 2.370 ;
      RECT 13.010 2.110 15.330 2.370 ;
      RECT 15.730 2.110 18.050 2.370 ;
      RECT 18.450 2.110 20.770 2.370 ;
      RECT 21.170 2.110 23.490 2.370 ;
      RECT 23.890 2.110 26.210 2.370 ;
      RECT 26.610 2.110 28.930 2.370 ;
      RECT 29.330 2.110 31.650 2.370 ;
      RECT 32.050 2.110 34.370 2.370 ;
      RECT 34.770 2.110 37.830 2.370 ;
      RECT 0.030 2.370 0.910 31.970 ;
      RECT 36.950 2.370 37.830 31.970 ;
      RECT 0.030 31.970 3.090 32.230 ;
      RECT 3.490 31.970 5.810 32.230 ;
      RECT 6.210 31.970 8.530 32.230 ;
      RECT 8.930 31.970 11.250 32.230 ;
      RECT 11.650 31.970 13.970 32.230 ;
      RECT 14.370 31.970 16.690 32.230 ;
      RECT 17.090 31.970 19.410 32.230 ;
      RECT 19.810 31.970 22.130 32.230 ;
      RECT 22.530 31.970 24.850 32.230 ;
      RECT 25.250 31.970 27.570 32.230 ;
      RECT 27.970 31.970 30.290 32.230 ;
      RECT 30.690 31.970 33.010 32.230 ;
      RECT 34.770 31.970 37.830 32.230 ;
      RECT 0.030 32.230 0.910 33.430 ;
      RECT 36.950 32.230 37.830 33.430 ;
      RECT 0.030 33.430 37.830 34.310 ;
  END
END res_rhigh_1meg

END LIBRARY
