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
  SIZE 119.020 BY 11.480 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 114.910 0.270 115.210 8.570 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 115.610 2.410 115.910 8.570 ;
    END
  END VDD
  PIN IBIAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 116.310 2.410 116.610 8.570 ;
    END
  END IBIAS
  PIN VB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 117.010 2.410 117.310 8.570 ;
    END
  END VB
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.030 118.990 0.910 ;
      RECT 0.030 0.910 0.910 10.570 ;
      RECT 118.110 0.910 118.990 10.570 ;
      RECT 2.550 2.550 115.910 3.150 ;
      RECT 2.710 3.150 3.010 5.290 ;
      RECT 13.090 3.150 13.390 5.290 ;
      RECT 13.790 3.150 14.090 5.290 ;
      RECT 24.870 3.150 25.170 5.290 ;
      RECT 35.950 3.150 36.250 5.290 ;
      RECT 47.030 3.150 47.330 5.290 ;
      RECT 58.110 3.150 58.410 5.290 ;
      RECT 69.190 3.150 69.490 5.290 ;
      RECT 80.270 3.150 80.570 5.290 ;
      RECT 91.350 3.150 91.650 5.290 ;
      RECT 102.430 3.150 102.730 5.290 ;
      RECT 112.810 3.150 113.110 5.290 ;
      RECT 24.170 3.790 24.470 5.290 ;
      RECT 46.330 3.790 46.630 5.290 ;
      RECT 79.570 3.790 79.870 5.290 ;
      RECT 101.730 3.790 102.030 5.290 ;
      RECT 35.250 4.390 35.550 5.290 ;
      RECT 57.410 4.390 57.710 5.290 ;
      RECT 68.490 4.390 68.790 5.290 ;
      RECT 90.650 4.390 90.950 5.290 ;
      RECT 2.780 5.290 2.940 7.190 ;
      RECT 13.160 5.290 13.320 7.190 ;
      RECT 13.860 5.290 14.020 7.290 ;
      RECT 24.240 5.290 24.400 7.290 ;
      RECT 24.940 5.290 25.100 7.290 ;
      RECT 35.320 5.290 35.480 7.290 ;
      RECT 36.020 5.290 36.180 7.290 ;
      RECT 46.400 5.290 46.560 7.290 ;
      RECT 47.100 5.290 47.260 7.290 ;
      RECT 57.480 5.290 57.640 7.290 ;
      RECT 58.180 5.290 58.340 7.290 ;
      RECT 68.560 5.290 68.720 7.290 ;
      RECT 69.260 5.290 69.420 7.290 ;
      RECT 79.640 5.290 79.800 7.290 ;
      RECT 80.340 5.290 80.500 7.290 ;
      RECT 90.720 5.290 90.880 7.290 ;
      RECT 91.420 5.290 91.580 7.290 ;
      RECT 101.800 5.290 101.960 7.290 ;
      RECT 102.500 5.290 102.660 7.190 ;
      RECT 112.880 5.290 113.040 7.190 ;
      RECT 2.780 7.190 13.320 7.750 ;
      RECT 102.500 7.190 113.040 7.750 ;
      RECT 14.240 7.490 24.020 7.750 ;
      RECT 25.320 7.490 35.100 7.750 ;
      RECT 36.400 7.490 46.180 7.750 ;
      RECT 47.480 7.490 57.260 7.750 ;
      RECT 58.560 7.490 68.340 7.750 ;
      RECT 69.640 7.490 79.420 7.750 ;
      RECT 80.720 7.490 90.500 7.750 ;
      RECT 91.800 7.490 101.580 7.750 ;
      RECT 18.980 7.750 19.280 8.570 ;
      RECT 30.060 7.750 30.360 8.570 ;
      RECT 41.140 7.750 41.440 8.570 ;
      RECT 52.220 7.750 52.520 8.570 ;
      RECT 63.300 7.750 63.600 8.570 ;
      RECT 74.380 7.750 74.680 8.570 ;
      RECT 85.460 7.750 85.760 8.570 ;
      RECT 96.540 7.750 96.840 8.570 ;
      RECT 0.030 10.570 118.990 11.450 ;
    LAYER Metal2 ;
      RECT 114.860 0.270 115.260 0.670 ;
      RECT 115.560 2.650 115.960 3.050 ;
      RECT 2.710 3.790 116.610 4.090 ;
      RECT 2.710 4.390 117.310 4.690 ;
      RECT 2.710 8.270 116.610 8.570 ;
  END
END devices_fe_mirror

END LIBRARY
