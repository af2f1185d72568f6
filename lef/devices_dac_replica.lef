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
  SIZE 50.640 BY 11.180 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 47.230 0.270 47.530 8.970 ;
    END
  END VSS
  PIN VCAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 47.930 1.710 48.230 8.970 ;
    END
  END VCAS
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.030 50.610 0.910 ;
      RECT 0.030 0.910 0.910 10.270 ;
      RECT 49.730 0.910 50.610 10.270 ;
      RECT 1.790 1.850 47.530 2.450 ;
      RECT 2.010 2.450 2.310 4.590 ;
      RECT 12.390 2.450 12.690 4.590 ;
      RECT 24.170 2.450 24.470 4.290 ;
      RECT 35.250 2.450 35.550 4.290 ;
      RECT 45.630 2.450 45.930 4.290 ;
      RECT 13.090 3.090 13.390 4.590 ;
      RECT 34.550 3.090 34.850 4.290 ;
      RECT 23.470 3.690 23.770 4.590 ;
      RECT 24.240 4.290 24.400 4.890 ;
      RECT 34.620 4.290 34.780 4.890 ;
      RECT 35.320 4.290 35.480 4.790 ;
      RECT 45.700 4.290 45.860 4.790 ;
      RECT 2.080 4.590 2.240 6.990 ;
      RECT 12.460 4.590 12.620 6.990 ;
      RECT 13.160 4.590 13.320 7.090 ;
      RECT 23.540 4.590 23.700 7.090 ;
      RECT 35.320 4.790 45.860 5.350 ;
      RECT 24.620 5.090 34.400 5.350 ;
      RECT 29.360 5.350 29.660 8.970 ;
      RECT 2.080 6.990 12.620 7.550 ;
      RECT 13.540 7.290 23.320 7.550 ;
      RECT 18.280 7.550 18.580 8.370 ;
      RECT 0.030 10.270 50.610 11.150 ;
    LAYER Metal2 ;
      RECT 47.180 0.270 47.580 0.670 ;
      RECT 47.180 1.950 47.580 2.350 ;
      RECT 2.010 3.090 48.930 3.390 ;
      RECT 2.010 3.690 48.230 3.990 ;
      RECT 2.010 8.070 48.230 8.370 ;
      RECT 2.010 8.670 48.930 8.970 ;
    LAYER Metal3 ;
      RECT 48.630 1.710 48.930 8.970 ;
  END
END devices_dac_replica

END LIBRARY
