VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO devices_dac_replica
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN devices_dac_replica 0 0 ;
  SIZE 62.520 BY 13.550 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 57.010 0.270 57.310 11.340 ;
    END
  END VSS
  PIN VCAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 57.710 1.710 58.010 11.340 ;
    END
  END VCAS
  PIN IREF
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 59.810 1.710 60.110 11.340 ;
    END
  END IREF
  PIN VT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 60.510 1.710 60.810 11.340 ;
    END
  END VT
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.030 62.490 0.910 ;
      RECT 0.030 0.910 0.910 12.640 ;
      RECT 61.610 0.910 62.490 12.640 ;
      RECT 1.850 1.850 57.310 2.450 ;
      RECT 2.010 2.450 2.310 5.490 ;
      RECT 6.200 2.450 6.500 5.490 ;
      RECT 22.870 2.450 23.170 5.490 ;
      RECT 33.950 2.450 34.250 5.790 ;
      RECT 45.030 2.450 45.330 5.790 ;
      RECT 55.410 2.450 55.710 5.790 ;
      RECT 6.900 3.090 7.200 5.490 ;
      RECT 22.170 3.090 22.470 5.490 ;
      RECT 11.090 3.690 11.390 5.490 ;
      RECT 11.790 4.290 12.090 5.490 ;
      RECT 33.250 4.290 33.550 5.490 ;
      RECT 44.330 4.890 44.630 5.790 ;
      RECT 2.080 5.490 2.240 5.990 ;
      RECT 6.270 5.490 6.430 5.990 ;
      RECT 6.970 5.490 7.130 6.090 ;
      RECT 11.160 5.490 11.320 6.090 ;
      RECT 11.860 5.490 12.020 6.090 ;
      RECT 22.240 5.490 22.400 6.090 ;
      RECT 22.940 5.490 23.100 6.090 ;
      RECT 33.320 5.490 33.480 6.090 ;
      RECT 34.020 5.790 34.180 8.860 ;
      RECT 44.400 5.790 44.560 8.860 ;
      RECT 45.100 5.790 45.260 8.760 ;
      RECT 55.480 5.790 55.640 8.760 ;
      RECT 2.080 5.990 6.430 6.550 ;
      RECT 7.315 6.290 10.975 6.550 ;
      RECT 12.240 6.290 22.020 6.550 ;
      RECT 23.320 6.290 33.100 6.550 ;
      RECT 8.995 6.550 9.295 10.140 ;
      RECT 16.980 6.550 17.280 10.740 ;
      RECT 28.060 6.550 28.360 10.740 ;
      RECT 45.100 8.760 55.640 9.320 ;
      RECT 34.400 9.060 44.180 9.320 ;
      RECT 39.140 9.320 39.440 11.340 ;
      RECT 0.030 12.640 62.490 13.520 ;
    LAYER Metal2 ;
      RECT 56.960 0.270 57.360 0.670 ;
      RECT 56.960 1.950 57.360 2.350 ;
      RECT 2.010 3.090 58.710 3.390 ;
      RECT 2.010 3.690 58.010 3.990 ;
      RECT 2.010 4.290 59.410 4.590 ;
      RECT 2.010 4.890 60.810 5.190 ;
      RECT 2.010 9.840 58.010 10.140 ;
      RECT 2.010 10.440 58.710 10.740 ;
      RECT 2.010 11.040 60.110 11.340 ;
    LAYER Metal3 ;
      RECT 58.410 1.710 58.710 11.340 ;
      RECT 59.110 1.710 59.410 11.340 ;
  END
END devices_dac_replica

END LIBRARY
