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
  SIZE 11.850 BY 14.740 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 7.740 0.270 8.040 11.830 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 8.440 1.710 8.740 11.830 ;
    END
  END VDD
  PIN RST
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 9.140 1.710 9.440 11.830 ;
    END
  END RST
  PIN RSTB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 9.840 1.710 10.140 11.830 ;
    END
  END RSTB
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.030 11.820 0.910 ;
      RECT 0.030 0.910 0.910 13.830 ;
      RECT 10.940 0.910 11.820 13.830 ;
      RECT 2.545 1.850 8.040 2.450 ;
      RECT 2.710 2.450 3.010 3.890 ;
      RECT 3.220 2.450 3.520 3.890 ;
      RECT 3.920 2.450 4.220 3.890 ;
      RECT 5.130 2.450 5.430 3.890 ;
      RECT 5.640 2.450 5.940 3.890 ;
      RECT 4.430 3.090 4.730 3.890 ;
      RECT 2.780 3.890 2.940 4.390 ;
      RECT 3.290 3.890 3.450 4.390 ;
      RECT 3.990 3.890 4.150 4.490 ;
      RECT 4.500 3.890 4.660 4.490 ;
      RECT 5.200 3.890 5.360 4.390 ;
      RECT 5.710 3.890 5.870 4.390 ;
      RECT 2.780 4.390 3.450 4.950 ;
      RECT 5.200 4.390 5.870 4.950 ;
      RECT 4.145 4.690 4.505 4.950 ;
      RECT 4.175 4.950 4.475 5.770 ;
      RECT 2.545 7.410 8.740 8.010 ;
      RECT 2.710 8.010 3.010 9.550 ;
      RECT 3.220 8.010 3.520 9.550 ;
      RECT 3.920 8.010 4.220 9.550 ;
      RECT 5.130 8.010 5.430 9.550 ;
      RECT 5.640 8.010 5.940 9.550 ;
      RECT 4.430 8.650 4.730 9.550 ;
      RECT 2.780 9.550 2.940 10.450 ;
      RECT 3.290 9.550 3.450 10.450 ;
      RECT 3.990 9.550 4.150 10.550 ;
      RECT 4.500 9.550 4.660 10.550 ;
      RECT 5.200 9.550 5.360 10.450 ;
      RECT 5.710 9.550 5.870 10.450 ;
      RECT 2.780 10.450 3.450 11.010 ;
      RECT 5.200 10.450 5.870 11.010 ;
      RECT 4.145 10.750 4.505 11.010 ;
      RECT 4.175 11.010 4.475 11.830 ;
      RECT 0.030 13.830 11.820 14.710 ;
    LAYER Metal2 ;
      RECT 7.690 0.270 8.090 0.670 ;
      RECT 7.690 1.950 8.090 2.350 ;
      RECT 2.710 3.090 10.140 3.390 ;
      RECT 2.710 5.470 9.440 5.770 ;
      RECT 8.390 7.510 8.790 7.910 ;
      RECT 2.710 8.650 10.140 8.950 ;
      RECT 2.710 11.530 9.440 11.830 ;
  END
END devices_fe_inverter

END LIBRARY
