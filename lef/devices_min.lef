VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO devices_min
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN devices_min 0 0 ;
  SIZE 12.550 BY 13.840 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 7.740 0.270 8.040 10.930 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 8.440 1.710 8.740 10.930 ;
    END
  END VDD
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 9.140 1.710 9.440 10.930 ;
    END
  END G
  PIN DN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 9.840 1.710 10.140 10.930 ;
    END
  END DN
  PIN DP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 10.540 1.710 10.840 10.930 ;
    END
  END DP
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.030 12.520 0.910 ;
      RECT 0.030 0.910 0.910 12.930 ;
      RECT 11.640 0.910 12.520 12.930 ;
      RECT 2.545 1.850 8.040 2.450 ;
      RECT 2.710 2.450 3.010 3.690 ;
      RECT 3.220 2.450 3.520 3.690 ;
      RECT 3.920 2.450 4.220 3.690 ;
      RECT 5.130 2.450 5.430 3.690 ;
      RECT 5.640 2.450 5.940 3.690 ;
      RECT 4.430 3.090 4.730 3.690 ;
      RECT 2.780 3.690 2.940 4.190 ;
      RECT 3.290 3.690 3.450 4.190 ;
      RECT 3.990 3.690 4.150 4.290 ;
      RECT 4.500 3.690 4.660 4.290 ;
      RECT 5.200 3.690 5.360 4.190 ;
      RECT 5.710 3.690 5.870 4.190 ;
      RECT 2.780 4.190 3.450 4.750 ;
      RECT 5.200 4.190 5.870 4.750 ;
      RECT 4.145 4.490 4.505 4.750 ;
      RECT 4.175 4.750 4.475 5.570 ;
      RECT 2.545 7.210 8.740 7.810 ;
      RECT 2.710 7.810 3.010 9.050 ;
      RECT 3.220 7.810 3.520 9.050 ;
      RECT 3.920 7.810 4.220 9.050 ;
      RECT 5.130 7.810 5.430 9.050 ;
      RECT 5.640 7.810 5.940 9.050 ;
      RECT 4.430 8.450 4.730 9.050 ;
      RECT 2.780 9.050 2.940 9.550 ;
      RECT 3.290 9.050 3.450 9.550 ;
      RECT 3.990 9.050 4.150 9.650 ;
      RECT 4.500 9.050 4.660 9.650 ;
      RECT 5.200 9.050 5.360 9.550 ;
      RECT 5.710 9.050 5.870 9.550 ;
      RECT 2.780 9.550 3.450 10.110 ;
      RECT 5.200 9.550 5.870 10.110 ;
      RECT 4.145 9.850 4.505 10.110 ;
      RECT 4.175 10.110 4.475 10.930 ;
      RECT 0.030 12.930 12.520 13.810 ;
    LAYER Metal2 ;
      RECT 7.690 0.270 8.090 0.670 ;
      RECT 7.690 1.950 8.090 2.350 ;
      RECT 2.710 3.090 10.140 3.390 ;
      RECT 2.710 5.270 9.440 5.570 ;
      RECT 8.390 7.310 8.790 7.710 ;
      RECT 2.710 8.450 10.840 8.750 ;
      RECT 2.710 10.630 9.440 10.930 ;
  END
END devices_min

END LIBRARY
