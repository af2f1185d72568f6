VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO mirror_n3_min
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mirror_n3_min 0 0 ;
  SIZE 14.730 BY 22.000 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 9.220 0.270 9.520 20.290 ;
    END
  END VSS
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 9.920 1.710 10.220 20.290 ;
    END
  END G
  PIN REF
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 10.620 1.710 10.920 20.290 ;
    END
  END REF
  PIN D0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.320 1.710 11.620 20.290 ;
    END
  END D0
  PIN D1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 12.020 1.710 12.320 20.290 ;
    END
  END D1
  PIN D2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 12.720 1.710 13.020 20.290 ;
    END
  END D2
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.030 14.700 0.910 ;
      RECT 0.030 0.910 0.910 21.090 ;
      RECT 13.820 0.910 14.700 21.090 ;
      RECT 1.805 1.850 9.520 2.450 ;
      RECT 2.010 2.450 2.270 4.040 ;
      RECT 2.640 2.450 2.940 3.320 ;
      RECT 3.960 2.450 4.260 3.320 ;
      RECT 5.280 2.450 5.580 3.320 ;
      RECT 6.600 2.450 6.900 3.320 ;
      RECT 7.290 2.450 7.550 4.040 ;
      RECT 7.920 2.450 8.220 3.320 ;
      RECT 3.330 3.430 3.590 5.170 ;
      RECT 4.650 3.430 4.910 5.170 ;
      RECT 5.970 3.430 6.230 5.170 ;
      RECT 2.010 4.040 2.940 4.200 ;
      RECT 3.960 4.040 4.260 5.770 ;
      RECT 5.280 4.040 5.580 7.570 ;
      RECT 6.600 4.040 6.900 6.970 ;
      RECT 7.290 4.040 8.220 4.200 ;
      RECT 1.805 8.210 9.520 8.810 ;
      RECT 2.010 8.810 2.270 10.400 ;
      RECT 2.640 8.810 2.940 9.680 ;
      RECT 3.960 8.810 4.260 9.680 ;
      RECT 5.280 8.810 5.580 9.680 ;
      RECT 6.600 8.810 6.900 9.680 ;
      RECT 7.290 8.810 7.550 10.400 ;
      RECT 7.920 8.810 8.220 9.680 ;
      RECT 3.330 9.790 3.590 11.530 ;
      RECT 4.650 9.790 4.910 11.530 ;
      RECT 5.970 9.790 6.230 11.530 ;
      RECT 2.010 10.400 2.940 10.560 ;
      RECT 3.960 10.400 4.260 13.930 ;
      RECT 5.280 10.400 5.580 12.730 ;
      RECT 6.600 10.400 6.900 13.930 ;
      RECT 7.290 10.400 8.220 10.560 ;
      RECT 1.805 14.570 9.520 15.170 ;
      RECT 2.010 15.170 2.270 16.760 ;
      RECT 2.640 15.170 2.940 16.040 ;
      RECT 3.960 15.170 4.260 16.040 ;
      RECT 5.280 15.170 5.580 16.040 ;
      RECT 6.600 15.170 6.900 16.040 ;
      RECT 7.290 15.170 7.550 16.760 ;
      RECT 7.920 15.170 8.220 16.040 ;
      RECT 3.330 16.150 3.590 17.890 ;
      RECT 4.650 16.150 4.910 17.890 ;
      RECT 5.970 16.150 6.230 17.890 ;
      RECT 2.010 16.760 2.940 16.920 ;
      RECT 3.960 16.760 4.260 19.690 ;
      RECT 5.280 16.760 5.580 20.290 ;
      RECT 6.600 16.760 6.900 18.490 ;
      RECT 7.290 16.760 8.220 16.920 ;
      RECT 0.030 21.090 14.700 21.970 ;
    LAYER Metal2 ;
      RECT 9.170 0.270 9.570 0.670 ;
      RECT 9.170 1.950 9.570 2.350 ;
      RECT 2.010 4.870 13.020 5.170 ;
      RECT 2.010 5.470 13.020 5.770 ;
      RECT 2.010 6.070 13.020 6.370 ;
      RECT 2.010 6.670 13.020 6.970 ;
      RECT 2.010 7.270 13.020 7.570 ;
      RECT 9.170 8.310 9.570 8.710 ;
      RECT 2.010 11.230 13.020 11.530 ;
      RECT 2.010 11.830 13.020 12.130 ;
      RECT 2.010 12.430 13.020 12.730 ;
      RECT 2.010 13.030 13.020 13.330 ;
      RECT 2.010 13.630 13.020 13.930 ;
      RECT 9.170 14.670 9.570 15.070 ;
      RECT 2.010 17.590 13.020 17.890 ;
      RECT 2.010 18.190 13.020 18.490 ;
      RECT 2.010 18.790 13.020 19.090 ;
      RECT 2.010 19.390 13.020 19.690 ;
      RECT 2.010 19.990 13.020 20.290 ;
  END
END mirror_n3_min

END LIBRARY
