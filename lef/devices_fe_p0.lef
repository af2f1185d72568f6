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
  SIZE 24.160 BY 17.480 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 19.350 0.270 19.650 14.570 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 20.050 2.410 20.350 14.570 ;
    END
  END VDD
  PIN V1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 20.750 2.410 21.050 14.570 ;
    END
  END V1
  PIN VS2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 21.450 2.410 21.750 14.570 ;
    END
  END VS2
  PIN VOUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 22.150 2.410 22.450 14.570 ;
    END
  END VOUT
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.030 24.130 0.910 ;
      RECT 0.030 0.910 0.910 16.570 ;
      RECT 23.250 0.910 24.130 16.570 ;
      RECT 2.550 2.550 20.350 3.150 ;
      RECT 2.710 3.150 3.010 5.290 ;
      RECT 7.090 3.150 7.390 5.290 ;
      RECT 12.870 3.150 13.170 5.290 ;
      RECT 17.250 3.150 17.550 5.290 ;
      RECT 7.790 3.790 8.090 5.290 ;
      RECT 12.170 4.390 12.470 5.290 ;
      RECT 2.780 5.290 2.940 13.190 ;
      RECT 7.160 5.290 7.320 13.190 ;
      RECT 7.860 5.290 8.020 13.290 ;
      RECT 12.240 5.290 12.400 13.290 ;
      RECT 12.940 5.290 13.100 13.190 ;
      RECT 17.320 5.290 17.480 13.190 ;
      RECT 2.780 13.190 7.320 13.750 ;
      RECT 12.940 13.190 17.480 13.750 ;
      RECT 8.300 13.490 11.960 13.750 ;
      RECT 9.980 13.750 10.280 14.570 ;
      RECT 0.030 16.570 24.130 17.450 ;
    LAYER Metal2 ;
      RECT 19.300 0.270 19.700 0.670 ;
      RECT 20.000 2.650 20.400 3.050 ;
      RECT 2.710 3.790 21.750 4.090 ;
      RECT 2.710 4.390 22.450 4.690 ;
      RECT 2.710 14.270 21.050 14.570 ;
  END
END devices_fe_p0

END LIBRARY
