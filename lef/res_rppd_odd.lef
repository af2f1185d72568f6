VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO res_rppd_odd
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN res_rppd_odd 0 0 ;
  SIZE 17.510 BY 14.550 ;
  PIN A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.495 1.690 4.460 2.390 ;
    END
  END A
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 13.050 1.690 14.015 2.390 ;
    END
  END B
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 17.480 0.910 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.910 0.910 2.090 ;
      RECT 16.600 0.910 17.480 2.090 ;
      RECT 0.030 2.090 3.095 2.390 ;
      RECT 4.860 2.090 7.190 2.390 ;
      RECT 7.590 2.090 9.920 2.390 ;
      RECT 10.320 2.090 12.650 2.390 ;
      RECT 14.415 2.090 17.480 2.390 ;
      RECT 0.030 2.390 0.910 12.160 ;
      RECT 16.600 2.390 17.480 12.160 ;
      RECT 0.030 12.160 3.095 12.460 ;
      RECT 3.495 12.160 5.825 12.460 ;
      RECT 6.225 12.160 8.555 12.460 ;
      RECT 8.955 12.160 11.285 12.460 ;
      RECT 11.685 12.160 14.015 12.460 ;
      RECT 14.415 12.160 17.480 12.460 ;
      RECT 0.030 12.460 0.910 13.640 ;
      RECT 16.600 12.460 17.480 13.640 ;
      RECT 0.030 13.640 17.480 14.520 ;
  END
END res_rppd_odd

END LIBRARY
