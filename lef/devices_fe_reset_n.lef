VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO devices_fe_reset_n
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN devices_fe_reset_n 0 0 ;
  SIZE 10.650 BY 11.360 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 6.540 0.270 6.840 7.370 ;
    END
  END VSS
  PIN RST
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.240 1.710 7.540 9.460 ;
    END
  END RST
  PIN VRST
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.940 1.710 8.240 7.370 ;
    END
  END VRST
  PIN VOUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 8.640 1.710 8.940 7.370 ;
    END
  END VOUT
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.030 10.620 0.910 ;
      RECT 0.030 0.910 0.910 10.450 ;
      RECT 9.740 0.910 10.620 10.450 ;
      RECT 1.845 1.850 6.840 2.450 ;
      RECT 2.010 2.450 2.310 4.590 ;
      RECT 2.520 2.450 2.820 4.590 ;
      RECT 4.430 2.450 4.730 4.590 ;
      RECT 4.940 2.450 5.240 4.590 ;
      RECT 3.220 3.090 3.520 4.590 ;
      RECT 3.730 3.690 4.030 4.590 ;
      RECT 2.080 4.590 2.240 5.990 ;
      RECT 2.590 4.590 2.750 5.990 ;
      RECT 3.290 4.590 3.450 6.090 ;
      RECT 3.800 4.590 3.960 6.090 ;
      RECT 4.500 4.590 4.660 5.990 ;
      RECT 5.010 4.590 5.170 5.990 ;
      RECT 2.080 5.990 2.750 6.550 ;
      RECT 4.500 5.990 5.170 6.550 ;
      RECT 3.445 6.290 3.805 6.550 ;
      RECT 3.475 6.550 3.775 7.370 ;
      RECT 7.090 8.960 7.690 9.560 ;
      RECT 0.030 10.450 10.620 11.330 ;
    LAYER Metal2 ;
      RECT 6.490 0.270 6.890 0.670 ;
      RECT 6.490 1.950 6.890 2.350 ;
      RECT 2.010 3.090 8.240 3.390 ;
      RECT 2.010 3.690 8.940 3.990 ;
      RECT 2.010 7.070 7.540 7.370 ;
      RECT 7.190 9.060 7.590 9.460 ;
  END
END devices_fe_reset_n

END LIBRARY
