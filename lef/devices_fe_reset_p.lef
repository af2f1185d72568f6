VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO devices_fe_reset_p
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN devices_fe_reset_p 0 0 ;
  SIZE 12.550 BY 10.980 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 7.740 0.270 8.040 8.070 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 8.440 2.410 8.740 8.070 ;
    END
  END VDD
  PIN RSTB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 9.140 2.410 9.440 8.070 ;
    END
  END RSTB
  PIN VRST
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 9.840 2.410 10.140 8.070 ;
    END
  END VRST
  PIN VOUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 10.540 2.410 10.840 8.070 ;
    END
  END VOUT
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.030 12.520 0.910 ;
      RECT 0.030 0.910 0.910 10.070 ;
      RECT 11.640 0.910 12.520 10.070 ;
      RECT 2.545 2.550 8.740 3.150 ;
      RECT 2.710 3.150 3.010 5.290 ;
      RECT 3.220 3.150 3.520 5.290 ;
      RECT 5.130 3.150 5.430 5.290 ;
      RECT 5.640 3.150 5.940 5.290 ;
      RECT 3.920 3.790 4.220 5.290 ;
      RECT 4.430 4.390 4.730 5.290 ;
      RECT 2.780 5.290 2.940 6.690 ;
      RECT 3.290 5.290 3.450 6.690 ;
      RECT 3.990 5.290 4.150 6.790 ;
      RECT 4.500 5.290 4.660 6.790 ;
      RECT 5.200 5.290 5.360 6.690 ;
      RECT 5.710 5.290 5.870 6.690 ;
      RECT 2.780 6.690 3.450 7.250 ;
      RECT 5.200 6.690 5.870 7.250 ;
      RECT 4.145 6.990 4.505 7.250 ;
      RECT 4.175 7.250 4.475 8.070 ;
      RECT 0.030 10.070 12.520 10.950 ;
    LAYER Metal2 ;
      RECT 7.690 0.270 8.090 0.670 ;
      RECT 8.390 2.650 8.790 3.050 ;
      RECT 2.710 3.790 10.140 4.090 ;
      RECT 2.710 4.390 10.840 4.690 ;
      RECT 2.710 7.770 9.440 8.070 ;
  END
END devices_fe_reset_p

END LIBRARY
