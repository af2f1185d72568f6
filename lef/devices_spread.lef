VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO devices_spread
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN devices_spread 0 0 ;
  SIZE 12.640 BY 28.720 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 9.230 0.270 9.530 26.510 ;
    END
  END VSS
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 9.930 1.710 10.230 26.510 ;
    END
  END G
  PIN D
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 10.630 1.710 10.930 26.510 ;
    END
  END D
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.030 12.610 0.910 ;
      RECT 0.030 0.910 0.910 27.810 ;
      RECT 11.730 0.910 12.610 27.810 ;
      RECT 1.830 1.850 9.530 2.450 ;
      RECT 2.010 2.450 2.310 3.990 ;
      RECT 2.890 2.450 3.190 3.990 ;
      RECT 3.590 2.450 3.890 3.990 ;
      RECT 5.170 2.450 5.470 3.990 ;
      RECT 6.750 2.450 7.050 3.990 ;
      RECT 7.630 2.450 7.930 3.990 ;
      RECT 4.470 3.090 4.770 3.990 ;
      RECT 6.050 3.090 6.350 3.990 ;
      RECT 2.080 3.990 2.240 4.890 ;
      RECT 2.960 3.990 3.120 4.890 ;
      RECT 3.660 3.990 3.820 4.990 ;
      RECT 4.540 3.990 4.700 4.990 ;
      RECT 5.240 3.990 5.400 4.990 ;
      RECT 6.120 3.990 6.280 4.990 ;
      RECT 6.820 3.990 6.980 4.890 ;
      RECT 7.700 3.990 7.860 4.890 ;
      RECT 2.080 4.890 3.120 5.450 ;
      RECT 6.820 4.890 7.860 5.450 ;
      RECT 4.000 5.190 4.360 5.450 ;
      RECT 5.580 5.190 5.940 5.450 ;
      RECT 4.030 5.450 4.330 6.270 ;
      RECT 5.610 5.450 5.910 6.270 ;
      RECT 1.830 6.910 9.530 7.510 ;
      RECT 2.010 7.510 2.310 9.050 ;
      RECT 2.890 7.510 3.190 9.050 ;
      RECT 3.590 7.510 3.890 9.050 ;
      RECT 5.170 7.510 5.470 9.050 ;
      RECT 6.750 7.510 7.050 9.050 ;
      RECT 7.630 7.510 7.930 9.050 ;
      RECT 4.470 8.150 4.770 9.050 ;
      RECT 6.050 8.150 6.350 9.050 ;
      RECT 2.080 9.050 2.240 9.950 ;
      RECT 2.960 9.050 3.120 9.950 ;
      RECT 3.660 9.050 3.820 10.050 ;
      RECT 4.540 9.050 4.700 10.050 ;
      RECT 5.240 9.050 5.400 10.050 ;
      RECT 6.120 9.050 6.280 10.050 ;
      RECT 6.820 9.050 6.980 9.950 ;
      RECT 7.700 9.050 7.860 9.950 ;
      RECT 2.080 9.950 3.120 10.510 ;
      RECT 6.820 9.950 7.860 10.510 ;
      RECT 4.000 10.250 4.360 10.510 ;
      RECT 5.580 10.250 5.940 10.510 ;
      RECT 4.030 10.510 4.330 11.330 ;
      RECT 5.610 10.510 5.910 11.330 ;
      RECT 1.850 11.970 9.530 12.570 ;
      RECT 2.010 12.570 2.310 14.110 ;
      RECT 2.890 12.570 3.190 14.110 ;
      RECT 3.590 12.570 3.890 14.110 ;
      RECT 5.170 12.570 5.470 14.110 ;
      RECT 6.050 12.570 6.350 14.110 ;
      RECT 4.470 13.210 4.770 14.110 ;
      RECT 2.080 14.110 2.240 15.010 ;
      RECT 2.960 14.110 3.120 15.010 ;
      RECT 3.660 14.110 3.820 15.110 ;
      RECT 4.540 14.110 4.700 15.110 ;
      RECT 5.240 14.110 5.400 15.010 ;
      RECT 6.120 14.110 6.280 15.010 ;
      RECT 2.080 15.010 3.120 15.570 ;
      RECT 5.240 15.010 6.280 15.570 ;
      RECT 4.000 15.310 4.360 15.570 ;
      RECT 4.030 15.570 4.330 16.390 ;
      RECT 1.850 17.030 9.530 17.630 ;
      RECT 2.010 17.630 2.310 19.170 ;
      RECT 2.890 17.630 3.190 19.170 ;
      RECT 3.590 17.630 3.890 19.170 ;
      RECT 5.170 17.630 5.470 19.170 ;
      RECT 6.050 17.630 6.350 19.170 ;
      RECT 4.470 18.270 4.770 19.170 ;
      RECT 2.080 19.170 2.240 20.070 ;
      RECT 2.960 19.170 3.120 20.070 ;
      RECT 3.660 19.170 3.820 20.170 ;
      RECT 4.540 19.170 4.700 20.170 ;
      RECT 5.240 19.170 5.400 20.070 ;
      RECT 6.120 19.170 6.280 20.070 ;
      RECT 2.080 20.070 3.120 20.630 ;
      RECT 5.240 20.070 6.280 20.630 ;
      RECT 4.000 20.370 4.360 20.630 ;
      RECT 4.030 20.630 4.330 21.450 ;
      RECT 1.850 22.090 9.530 22.690 ;
      RECT 2.010 22.690 2.310 24.230 ;
      RECT 2.890 22.690 3.190 24.230 ;
      RECT 3.590 22.690 3.890 24.230 ;
      RECT 5.170 22.690 5.470 24.230 ;
      RECT 6.050 22.690 6.350 24.230 ;
      RECT 4.470 23.330 4.770 24.230 ;
      RECT 2.080 24.230 2.240 25.130 ;
      RECT 2.960 24.230 3.120 25.130 ;
      RECT 3.660 24.230 3.820 25.230 ;
      RECT 4.540 24.230 4.700 25.230 ;
      RECT 5.240 24.230 5.400 25.130 ;
      RECT 6.120 24.230 6.280 25.130 ;
      RECT 2.080 25.130 3.120 25.690 ;
      RECT 5.240 25.130 6.280 25.690 ;
      RECT 4.000 25.430 4.360 25.690 ;
      RECT 4.030 25.690 4.330 26.510 ;
      RECT 0.030 27.810 12.610 28.690 ;
    LAYER Metal2 ;
      RECT 9.180 0.270 9.580 0.670 ;
      RECT 9.180 1.950 9.580 2.350 ;
      RECT 2.010 3.090 10.930 3.390 ;
      RECT 2.010 5.970 10.230 6.270 ;
      RECT 9.180 7.010 9.580 7.410 ;
      RECT 2.010 8.150 10.930 8.450 ;
      RECT 2.010 11.030 10.230 11.330 ;
      RECT 9.180 12.070 9.580 12.470 ;
      RECT 2.010 13.210 10.930 13.510 ;
      RECT 2.010 16.090 10.230 16.390 ;
      RECT 9.180 17.130 9.580 17.530 ;
      RECT 2.010 18.270 10.930 18.570 ;
      RECT 2.010 21.150 10.230 21.450 ;
      RECT 9.180 22.190 9.580 22.590 ;
      RECT 2.010 23.330 10.930 23.630 ;
      RECT 2.010 26.210 10.230 26.510 ;
  END
END devices_spread

END LIBRARY
