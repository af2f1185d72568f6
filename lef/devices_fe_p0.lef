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
  SIZE 21.400 BY 14.480 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 16.590 0.270 16.890 11.570 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 17.290 2.410 17.590 11.570 ;
    END
  END VDD
  PIN V1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 17.990 2.410 18.290 11.570 ;
    END
  END V1
  PIN VS2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 18.690 2.410 18.990 11.570 ;
    END
  END VS2
  PIN VO2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 19.390 2.410 19.690 11.570 ;
    END
  END VO2
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.030 21.370 0.910 ;
      RECT 0.030 0.910 0.910 13.570 ;
      RECT 20.490 0.910 21.370 13.570 ;
      RECT 2.550 2.550 17.590 3.150 ;
      RECT 2.710 3.150 3.010 5.290 ;
      RECT 4.090 3.150 4.390 5.290 ;
      RECT 13.110 3.150 13.410 5.290 ;
      RECT 14.490 3.150 14.790 5.290 ;
      RECT 4.790 3.790 5.090 5.290 ;
      RECT 6.870 3.790 7.170 5.290 ;
      RECT 8.950 3.790 9.250 5.290 ;
      RECT 11.030 3.790 11.330 5.290 ;
      RECT 6.170 4.390 6.470 5.290 ;
      RECT 8.250 4.390 8.550 5.290 ;
      RECT 10.330 4.390 10.630 5.290 ;
      RECT 12.410 4.390 12.710 5.290 ;
      RECT 2.780 5.290 2.940 10.190 ;
      RECT 4.160 5.290 4.320 10.190 ;
      RECT 4.860 5.290 5.020 10.290 ;
      RECT 6.240 5.290 6.400 10.290 ;
      RECT 6.940 5.290 7.100 10.290 ;
      RECT 8.320 5.290 8.480 10.290 ;
      RECT 9.020 5.290 9.180 10.290 ;
      RECT 10.400 5.290 10.560 10.290 ;
      RECT 11.100 5.290 11.260 10.290 ;
      RECT 12.480 5.290 12.640 10.290 ;
      RECT 13.180 5.290 13.340 10.190 ;
      RECT 14.560 5.290 14.720 10.190 ;
      RECT 2.780 10.190 4.320 10.750 ;
      RECT 13.180 10.190 14.720 10.750 ;
      RECT 5.160 10.490 6.100 10.750 ;
      RECT 7.240 10.490 8.180 10.750 ;
      RECT 9.320 10.490 10.260 10.750 ;
      RECT 11.400 10.490 12.340 10.750 ;
      RECT 5.480 10.750 5.780 11.570 ;
      RECT 7.560 10.750 7.860 11.570 ;
      RECT 9.640 10.750 9.940 11.570 ;
      RECT 11.720 10.750 12.020 11.570 ;
      RECT 0.030 13.570 21.370 14.450 ;
    LAYER Metal2 ;
      RECT 16.540 0.270 16.940 0.670 ;
      RECT 17.240 2.650 17.640 3.050 ;
      RECT 2.710 3.790 18.990 4.090 ;
      RECT 2.710 4.390 19.690 4.690 ;
      RECT 2.710 11.270 18.290 11.570 ;
  END
END devices_fe_p0

END LIBRARY
