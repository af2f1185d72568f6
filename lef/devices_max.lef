VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO devices_max
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN devices_max 0 0 ;
  SIZE 42.160 BY 33.240 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 37.350 0.270 37.650 30.330 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 38.050 1.710 38.350 30.330 ;
    END
  END VDD
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 38.750 1.710 39.050 30.330 ;
    END
  END G
  PIN DN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 39.450 1.710 39.750 30.330 ;
    END
  END DN
  PIN DP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 40.150 1.710 40.450 30.330 ;
    END
  END DP
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.030 42.130 0.910 ;
      RECT 0.030 0.910 0.910 32.330 ;
      RECT 41.250 0.910 42.130 32.330 ;
      RECT 2.550 1.850 37.650 2.450 ;
      RECT 2.710 2.450 3.010 3.990 ;
      RECT 13.090 2.450 13.390 3.990 ;
      RECT 13.790 2.450 14.090 3.990 ;
      RECT 24.870 2.450 25.170 3.990 ;
      RECT 35.250 2.450 35.550 3.990 ;
      RECT 24.170 3.090 24.470 3.990 ;
      RECT 2.780 3.990 2.940 13.890 ;
      RECT 13.160 3.990 13.320 13.890 ;
      RECT 13.860 3.990 14.020 13.990 ;
      RECT 24.240 3.990 24.400 13.990 ;
      RECT 24.940 3.990 25.100 13.890 ;
      RECT 35.320 3.990 35.480 13.890 ;
      RECT 2.780 13.890 13.320 14.450 ;
      RECT 24.940 13.890 35.480 14.450 ;
      RECT 14.240 14.190 24.020 14.450 ;
      RECT 18.980 14.450 19.280 15.270 ;
      RECT 2.550 16.910 38.350 17.510 ;
      RECT 2.710 17.510 3.010 19.050 ;
      RECT 13.090 17.510 13.390 19.050 ;
      RECT 13.790 17.510 14.090 19.050 ;
      RECT 24.870 17.510 25.170 19.050 ;
      RECT 35.250 17.510 35.550 19.050 ;
      RECT 24.170 18.150 24.470 19.050 ;
      RECT 2.780 19.050 2.940 28.950 ;
      RECT 13.160 19.050 13.320 28.950 ;
      RECT 13.860 19.050 14.020 29.050 ;
      RECT 24.240 19.050 24.400 29.050 ;
      RECT 24.940 19.050 25.100 28.950 ;
      RECT 35.320 19.050 35.480 28.950 ;
      RECT 2.780 28.950 13.320 29.510 ;
      RECT 24.940 28.950 35.480 29.510 ;
      RECT 14.240 29.250 24.020 29.510 ;
      RECT 18.980 29.510 19.280 30.330 ;
      RECT 0.030 32.330 42.130 33.210 ;
    LAYER Metal2 ;
      RECT 37.300 0.270 37.700 0.670 ;
      RECT 37.300 1.950 37.700 2.350 ;
      RECT 2.710 3.090 39.750 3.390 ;
      RECT 2.710 14.970 39.050 15.270 ;
      RECT 38.000 17.010 38.400 17.410 ;
      RECT 2.710 18.150 40.450 18.450 ;
      RECT 2.710 30.030 39.050 30.330 ;
  END
END devices_max

END LIBRARY
