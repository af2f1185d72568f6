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
  SIZE 69.020 BY 11.480 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 64.910 0.270 65.210 8.570 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 65.610 2.410 65.910 8.570 ;
    END
  END VDD
  PIN IBIAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 66.310 2.410 66.610 8.570 ;
    END
  END IBIAS
  PIN VB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 67.010 2.410 67.310 8.570 ;
    END
  END VB
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.030 68.990 0.910 ;
      RECT 0.030 0.910 0.910 10.570 ;
      RECT 68.110 0.910 68.990 10.570 ;
      RECT 2.550 2.550 65.910 3.150 ;
      RECT 2.710 3.150 3.010 5.290 ;
      RECT 8.090 3.150 8.390 5.290 ;
      RECT 8.790 3.150 9.090 5.290 ;
      RECT 14.870 3.150 15.170 5.290 ;
      RECT 20.950 3.150 21.250 5.290 ;
      RECT 27.030 3.150 27.330 5.290 ;
      RECT 33.110 3.150 33.410 5.290 ;
      RECT 39.190 3.150 39.490 5.290 ;
      RECT 45.270 3.150 45.570 5.290 ;
      RECT 51.350 3.150 51.650 5.290 ;
      RECT 57.430 3.150 57.730 5.290 ;
      RECT 62.810 3.150 63.110 5.290 ;
      RECT 14.170 3.790 14.470 5.290 ;
      RECT 26.330 3.790 26.630 5.290 ;
      RECT 44.570 3.790 44.870 5.290 ;
      RECT 56.730 3.790 57.030 5.290 ;
      RECT 20.250 4.390 20.550 5.290 ;
      RECT 32.410 4.390 32.710 5.290 ;
      RECT 38.490 4.390 38.790 5.290 ;
      RECT 50.650 4.390 50.950 5.290 ;
      RECT 2.780 5.290 2.940 7.190 ;
      RECT 8.160 5.290 8.320 7.190 ;
      RECT 8.860 5.290 9.020 7.290 ;
      RECT 14.240 5.290 14.400 7.290 ;
      RECT 14.940 5.290 15.100 7.290 ;
      RECT 20.320 5.290 20.480 7.290 ;
      RECT 21.020 5.290 21.180 7.290 ;
      RECT 26.400 5.290 26.560 7.290 ;
      RECT 27.100 5.290 27.260 7.290 ;
      RECT 32.480 5.290 32.640 7.290 ;
      RECT 33.180 5.290 33.340 7.290 ;
      RECT 38.560 5.290 38.720 7.290 ;
      RECT 39.260 5.290 39.420 7.290 ;
      RECT 44.640 5.290 44.800 7.290 ;
      RECT 45.340 5.290 45.500 7.290 ;
      RECT 50.720 5.290 50.880 7.290 ;
      RECT 51.420 5.290 51.580 7.290 ;
      RECT 56.800 5.290 56.960 7.290 ;
      RECT 57.500 5.290 57.660 7.190 ;
      RECT 62.880 5.290 63.040 7.190 ;
      RECT 2.780 7.190 8.320 7.750 ;
      RECT 57.500 7.190 63.040 7.750 ;
      RECT 9.290 7.490 13.970 7.750 ;
      RECT 15.370 7.490 20.050 7.750 ;
      RECT 21.450 7.490 26.130 7.750 ;
      RECT 27.530 7.490 32.210 7.750 ;
      RECT 33.610 7.490 38.290 7.750 ;
      RECT 39.690 7.490 44.370 7.750 ;
      RECT 45.770 7.490 50.450 7.750 ;
      RECT 51.850 7.490 56.530 7.750 ;
      RECT 11.480 7.750 11.780 8.570 ;
      RECT 17.560 7.750 17.860 8.570 ;
      RECT 23.640 7.750 23.940 8.570 ;
      RECT 29.720 7.750 30.020 8.570 ;
      RECT 35.800 7.750 36.100 8.570 ;
      RECT 41.880 7.750 42.180 8.570 ;
      RECT 47.960 7.750 48.260 8.570 ;
      RECT 54.040 7.750 54.340 8.570 ;
      RECT 0.030 10.570 68.990 11.450 ;
    LAYER Metal2 ;
      RECT 64.860 0.270 65.260 0.670 ;
      RECT 65.560 2.650 65.960 3.050 ;
      RECT 2.710 3.790 66.610 4.090 ;
      RECT 2.710 4.390 67.310 4.690 ;
      RECT 2.710 8.270 66.610 8.570 ;
  END
END devices_fe_mirror

END LIBRARY
