VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO devices_fe_inverter
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN devices_fe_inverter 0 0 ;
  SIZE 11.850 BY 19.320 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 7.740 0.270 8.040 14.830 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 8.440 1.710 8.740 14.830 ;
    END
  END VDD
  PIN RST
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 9.140 1.710 9.440 17.420 ;
    END
  END RST
  PIN RSTB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 9.840 1.710 10.140 14.830 ;
    END
  END RSTB
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.030 11.820 0.910 ;
      RECT 0.030 0.910 0.910 18.410 ;
      RECT 10.940 0.910 11.820 18.410 ;
      RECT 2.545 1.850 8.040 2.450 ;
      RECT 2.710 2.450 3.010 3.990 ;
      RECT 3.220 2.450 3.520 3.990 ;
      RECT 3.920 2.450 4.220 3.990 ;
      RECT 5.130 2.450 5.430 3.990 ;
      RECT 5.640 2.450 5.940 3.990 ;
      RECT 4.430 3.090 4.730 3.990 ;
      RECT 2.780 3.990 2.940 5.390 ;
      RECT 3.290 3.990 3.450 5.390 ;
      RECT 3.990 3.990 4.150 5.490 ;
      RECT 4.500 3.990 4.660 5.490 ;
      RECT 5.200 3.990 5.360 5.390 ;
      RECT 5.710 3.990 5.870 5.390 ;
      RECT 2.780 5.390 3.450 5.950 ;
      RECT 5.200 5.390 5.870 5.950 ;
      RECT 4.145 5.690 4.505 5.950 ;
      RECT 4.175 5.950 4.475 6.770 ;
      RECT 2.545 8.410 8.740 9.010 ;
      RECT 2.710 9.010 3.010 10.550 ;
      RECT 3.220 9.010 3.520 10.550 ;
      RECT 3.920 9.010 4.220 10.550 ;
      RECT 5.130 9.010 5.430 10.550 ;
      RECT 5.640 9.010 5.940 10.550 ;
      RECT 4.430 9.650 4.730 10.550 ;
      RECT 2.780 10.550 2.940 13.450 ;
      RECT 3.290 10.550 3.450 13.450 ;
      RECT 3.990 10.550 4.150 13.550 ;
      RECT 4.500 10.550 4.660 13.550 ;
      RECT 5.200 10.550 5.360 13.450 ;
      RECT 5.710 10.550 5.870 13.450 ;
      RECT 2.780 13.450 3.450 14.010 ;
      RECT 5.200 13.450 5.870 14.010 ;
      RECT 4.145 13.750 4.505 14.010 ;
      RECT 4.175 14.010 4.475 14.830 ;
      RECT 8.990 16.920 9.590 17.520 ;
      RECT 0.030 18.410 11.820 19.290 ;
    LAYER Metal2 ;
      RECT 7.690 0.270 8.090 0.670 ;
      RECT 7.690 1.950 8.090 2.350 ;
      RECT 2.710 3.090 10.140 3.390 ;
      RECT 2.710 6.470 9.440 6.770 ;
      RECT 8.390 8.510 8.790 8.910 ;
      RECT 2.710 9.650 10.140 9.950 ;
      RECT 2.710 14.530 9.440 14.830 ;
      RECT 9.090 17.020 9.490 17.420 ;
  END
END devices_fe_inverter

END LIBRARY
