VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO devices_dac_turnaround
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN devices_dac_turnaround 0 0 ;
  SIZE 74.700 BY 10.480 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 70.590 0.270 70.890 7.570 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 71.290 2.410 71.590 7.570 ;
    END
  END VDD
  PIN VT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 71.990 2.410 72.290 7.570 ;
    END
  END VT
  PIN VCAS
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 72.690 2.410 72.990 7.570 ;
    END
  END VCAS
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.030 74.670 0.910 ;
      RECT 0.030 0.910 0.910 9.570 ;
      RECT 73.790 0.910 74.670 9.570 ;
      RECT 2.520 2.550 71.590 3.150 ;
      RECT 2.710 3.150 3.010 5.290 ;
      RECT 13.090 3.150 13.390 5.290 ;
      RECT 13.790 3.150 14.090 5.290 ;
      RECT 24.870 3.150 25.170 5.290 ;
      RECT 35.950 3.150 36.250 5.290 ;
      RECT 47.030 3.150 47.330 5.290 ;
      RECT 58.110 3.150 58.410 5.290 ;
      RECT 68.490 3.150 68.790 5.290 ;
      RECT 24.170 3.790 24.470 5.290 ;
      RECT 57.410 3.790 57.710 5.290 ;
      RECT 35.250 4.390 35.550 5.290 ;
      RECT 46.330 4.390 46.630 5.290 ;
      RECT 2.780 5.290 2.940 6.190 ;
      RECT 13.160 5.290 13.320 6.190 ;
      RECT 13.860 5.290 14.020 6.290 ;
      RECT 24.240 5.290 24.400 6.290 ;
      RECT 24.940 5.290 25.100 6.290 ;
      RECT 35.320 5.290 35.480 6.290 ;
      RECT 36.020 5.290 36.180 6.290 ;
      RECT 46.400 5.290 46.560 6.290 ;
      RECT 47.100 5.290 47.260 6.290 ;
      RECT 57.480 5.290 57.640 6.290 ;
      RECT 58.180 5.290 58.340 6.190 ;
      RECT 68.560 5.290 68.720 6.190 ;
      RECT 2.780 6.190 13.320 6.750 ;
      RECT 58.180 6.190 68.720 6.750 ;
      RECT 14.240 6.490 24.020 6.750 ;
      RECT 25.320 6.490 35.100 6.750 ;
      RECT 36.400 6.490 46.180 6.750 ;
      RECT 47.480 6.490 57.260 6.750 ;
      RECT 18.980 6.750 19.280 7.570 ;
      RECT 30.060 6.750 30.360 7.570 ;
      RECT 41.140 6.750 41.440 7.570 ;
      RECT 52.220 6.750 52.520 7.570 ;
      RECT 0.030 9.570 74.670 10.450 ;
    LAYER Metal2 ;
      RECT 70.540 0.270 70.940 0.670 ;
      RECT 71.240 2.650 71.640 3.050 ;
      RECT 2.710 3.790 72.290 4.090 ;
      RECT 2.710 4.390 72.990 4.690 ;
      RECT 2.710 7.270 72.290 7.570 ;
  END
END devices_dac_turnaround

END LIBRARY
