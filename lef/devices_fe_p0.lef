VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO devices_fe_p0
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN devices_fe_p0 0 0 ;
  SIZE 15.160 BY 11.480 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 10.350 0.270 10.650 8.570 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 11.050 2.410 11.350 8.570 ;
    END
  END VDD
  PIN V1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.750 2.410 12.050 8.570 ;
    END
  END V1
  PIN VS2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 12.450 2.410 12.750 8.570 ;
    END
  END VS2
  PIN VOUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 13.150 2.410 13.450 8.570 ;
    END
  END VOUT
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.030 15.130 0.910 ;
      RECT 0.030 0.910 0.910 10.570 ;
      RECT 14.250 0.910 15.130 10.570 ;
      RECT 2.490 2.550 11.350 3.150 ;
      RECT 2.710 3.150 3.010 5.290 ;
      RECT 4.090 3.150 4.390 5.290 ;
      RECT 6.870 3.150 7.170 5.290 ;
      RECT 8.250 3.150 8.550 5.290 ;
      RECT 4.790 3.790 5.090 5.290 ;
      RECT 6.170 4.390 6.470 5.290 ;
      RECT 2.780 5.290 2.940 7.190 ;
      RECT 4.160 5.290 4.320 7.190 ;
      RECT 4.860 5.290 5.020 7.290 ;
      RECT 6.240 5.290 6.400 7.290 ;
      RECT 6.940 5.290 7.100 7.190 ;
      RECT 8.320 5.290 8.480 7.190 ;
      RECT 2.780 7.190 4.320 7.750 ;
      RECT 6.940 7.190 8.480 7.750 ;
      RECT 5.160 7.490 6.100 7.750 ;
      RECT 5.480 7.750 5.780 8.570 ;
      RECT 0.030 10.570 15.130 11.450 ;
    LAYER Metal2 ;
      RECT 10.300 0.270 10.700 0.670 ;
      RECT 11.000 2.650 11.400 3.050 ;
      RECT 2.710 3.790 12.750 4.090 ;
      RECT 2.710 4.390 13.450 4.690 ;
      RECT 2.710 8.270 12.050 8.570 ;
  END
END devices_fe_p0

END LIBRARY
