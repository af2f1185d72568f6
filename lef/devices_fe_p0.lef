VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO devices_fe_p0
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN devices_fe_p0 0 0 ;
  SIZE 21.460 BY 15.680 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 16.650 0.270 16.950 12.770 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 17.350 2.410 17.650 12.770 ;
    END
  END VDD
  PIN V1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 18.050 2.410 18.350 12.770 ;
    END
  END V1
  PIN VS2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 18.750 2.410 19.050 12.770 ;
    END
  END VS2
  PIN VOUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 19.450 2.410 19.750 12.770 ;
    END
  END VOUT
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.030 21.430 0.910 ;
      RECT 0.030 0.910 0.910 14.770 ;
      RECT 20.550 0.910 21.430 14.770 ;
      RECT 2.550 2.550 17.650 3.150 ;
      RECT 2.710 3.150 3.010 5.290 ;
      RECT 6.190 3.150 6.490 5.290 ;
      RECT 11.070 3.150 11.370 5.290 ;
      RECT 14.550 3.150 14.850 5.290 ;
      RECT 6.890 3.790 7.190 5.290 ;
      RECT 10.370 4.390 10.670 5.290 ;
      RECT 2.780 5.290 2.940 11.390 ;
      RECT 6.260 5.290 6.420 11.390 ;
      RECT 6.960 5.290 7.120 11.490 ;
      RECT 10.440 5.290 10.600 11.490 ;
      RECT 11.140 5.290 11.300 11.390 ;
      RECT 14.620 5.290 14.780 11.390 ;
      RECT 2.780 11.390 6.420 11.950 ;
      RECT 11.140 11.390 14.780 11.950 ;
      RECT 7.290 11.690 10.270 11.950 ;
      RECT 8.630 11.950 8.930 12.770 ;
      RECT 0.030 14.770 21.430 15.650 ;
    LAYER Metal2 ;
      RECT 16.600 0.270 17.000 0.670 ;
      RECT 17.300 2.650 17.700 3.050 ;
      RECT 2.710 3.790 19.050 4.090 ;
      RECT 2.710 4.390 19.750 4.690 ;
      RECT 2.710 12.470 18.350 12.770 ;
  END
END devices_fe_p0

END LIBRARY
