VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO devices_fe_mirror
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN devices_fe_mirror 0 0 ;
  SIZE 104.020 BY 11.480 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 99.910 0.270 100.210 8.570 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 100.610 2.410 100.910 8.570 ;
    END
  END VDD
  PIN IBIAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 101.310 2.410 101.610 8.570 ;
    END
  END IBIAS
  PIN VB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 102.010 2.410 102.310 8.570 ;
    END
  END VB
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.030 103.990 0.910 ;
      RECT 0.030 0.910 0.910 10.570 ;
      RECT 103.110 0.910 103.990 10.570 ;
      RECT 2.550 2.550 100.910 3.150 ;
      RECT 2.710 3.150 3.010 5.290 ;
      RECT 11.590 3.150 11.890 5.290 ;
      RECT 12.290 3.150 12.590 5.290 ;
      RECT 21.870 3.150 22.170 5.290 ;
      RECT 31.450 3.150 31.750 5.290 ;
      RECT 41.030 3.150 41.330 5.290 ;
      RECT 50.610 3.150 50.910 5.290 ;
      RECT 60.190 3.150 60.490 5.290 ;
      RECT 69.770 3.150 70.070 5.290 ;
      RECT 79.350 3.150 79.650 5.290 ;
      RECT 88.930 3.150 89.230 5.290 ;
      RECT 97.810 3.150 98.110 5.290 ;
      RECT 21.170 3.790 21.470 5.290 ;
      RECT 40.330 3.790 40.630 5.290 ;
      RECT 69.070 3.790 69.370 5.290 ;
      RECT 88.230 3.790 88.530 5.290 ;
      RECT 30.750 4.390 31.050 5.290 ;
      RECT 49.910 4.390 50.210 5.290 ;
      RECT 59.490 4.390 59.790 5.290 ;
      RECT 78.650 4.390 78.950 5.290 ;
      RECT 2.780 5.290 2.940 7.190 ;
      RECT 11.660 5.290 11.820 7.190 ;
      RECT 12.360 5.290 12.520 7.290 ;
      RECT 21.240 5.290 21.400 7.290 ;
      RECT 21.940 5.290 22.100 7.290 ;
      RECT 30.820 5.290 30.980 7.290 ;
      RECT 31.520 5.290 31.680 7.290 ;
      RECT 40.400 5.290 40.560 7.290 ;
      RECT 41.100 5.290 41.260 7.290 ;
      RECT 49.980 5.290 50.140 7.290 ;
      RECT 50.680 5.290 50.840 7.290 ;
      RECT 59.560 5.290 59.720 7.290 ;
      RECT 60.260 5.290 60.420 7.290 ;
      RECT 69.140 5.290 69.300 7.290 ;
      RECT 69.840 5.290 70.000 7.290 ;
      RECT 78.720 5.290 78.880 7.290 ;
      RECT 79.420 5.290 79.580 7.290 ;
      RECT 88.300 5.290 88.460 7.290 ;
      RECT 89.000 5.290 89.160 7.190 ;
      RECT 97.880 5.290 98.040 7.190 ;
      RECT 2.780 7.190 11.820 7.750 ;
      RECT 89.000 7.190 98.040 7.750 ;
      RECT 12.670 7.490 21.090 7.750 ;
      RECT 22.250 7.490 30.670 7.750 ;
      RECT 31.830 7.490 40.250 7.750 ;
      RECT 41.410 7.490 49.830 7.750 ;
      RECT 50.990 7.490 59.410 7.750 ;
      RECT 60.570 7.490 68.990 7.750 ;
      RECT 70.150 7.490 78.570 7.750 ;
      RECT 79.730 7.490 88.150 7.750 ;
      RECT 16.730 7.750 17.030 8.570 ;
      RECT 26.310 7.750 26.610 8.570 ;
      RECT 35.890 7.750 36.190 8.570 ;
      RECT 45.470 7.750 45.770 8.570 ;
      RECT 55.050 7.750 55.350 8.570 ;
      RECT 64.630 7.750 64.930 8.570 ;
      RECT 74.210 7.750 74.510 8.570 ;
      RECT 83.790 7.750 84.090 8.570 ;
      RECT 0.030 10.570 103.990 11.450 ;
    LAYER Metal2 ;
      RECT 99.860 0.270 100.260 0.670 ;
      RECT 100.560 2.650 100.960 3.050 ;
      RECT 2.710 3.790 101.610 4.090 ;
      RECT 2.710 4.390 102.310 4.690 ;
      RECT 2.710 8.270 101.610 8.570 ;
  END
END devices_fe_mirror

END LIBRARY
