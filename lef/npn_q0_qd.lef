VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO npn_q0_qd
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN npn_q0_qd 0 0 ;
  SIZE 89.370 BY 10.270 ;
  PIN V1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.200 9.370 89.370 9.670 ;
    END
  END V1
  PIN VIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.200 0.600 89.370 0.900 ;
    END
  END VIN
  PIN VB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.200 9.970 89.370 10.270 ;
    END
  END VB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.200 1.400 7.260 2.280 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 7.260 1.400 88.220 2.280 ;
      RECT 0.200 2.280 1.080 3.650 ;
      RECT 6.380 2.280 8.440 3.650 ;
      RECT 13.740 2.280 15.800 7.990 ;
      RECT 21.100 2.280 23.160 7.990 ;
      RECT 28.460 2.280 30.520 7.990 ;
      RECT 35.820 2.280 37.880 7.990 ;
      RECT 43.180 2.280 45.240 7.990 ;
      RECT 50.540 2.280 52.600 7.990 ;
      RECT 57.900 2.280 59.960 7.990 ;
      RECT 65.260 2.280 67.320 7.990 ;
      RECT 72.620 2.280 74.680 7.990 ;
      RECT 79.980 2.280 82.040 3.650 ;
      RECT 87.340 2.280 88.220 3.650 ;
      RECT 0.200 3.650 8.440 6.160 ;
      RECT 10.115 3.650 12.065 3.890 ;
      RECT 17.475 3.650 19.425 3.890 ;
      RECT 24.835 3.650 26.785 3.890 ;
      RECT 32.195 3.650 34.145 3.890 ;
      RECT 39.555 3.650 41.505 3.890 ;
      RECT 46.915 3.650 48.865 3.890 ;
      RECT 54.275 3.650 56.225 3.890 ;
      RECT 61.635 3.650 63.585 3.890 ;
      RECT 68.995 3.650 70.945 3.890 ;
      RECT 76.355 3.650 78.305 3.890 ;
      RECT 79.980 3.650 88.220 6.160 ;
      RECT 10.740 4.125 11.440 5.680 ;
      RECT 18.100 4.125 18.800 5.680 ;
      RECT 25.460 4.125 26.160 5.680 ;
      RECT 32.820 4.125 33.520 5.680 ;
      RECT 40.180 4.125 40.880 5.680 ;
      RECT 47.540 4.125 48.240 5.680 ;
      RECT 54.900 4.125 55.600 5.680 ;
      RECT 62.260 4.125 62.960 5.680 ;
      RECT 69.620 4.125 70.320 5.680 ;
      RECT 76.980 4.125 77.680 5.680 ;
      RECT 10.165 5.920 12.015 6.160 ;
      RECT 17.525 5.920 19.375 6.160 ;
      RECT 24.885 5.920 26.735 6.160 ;
      RECT 32.245 5.920 34.095 6.160 ;
      RECT 39.605 5.920 41.455 6.160 ;
      RECT 46.965 5.920 48.815 6.160 ;
      RECT 54.325 5.920 56.175 6.160 ;
      RECT 61.685 5.920 63.535 6.160 ;
      RECT 69.045 5.920 70.895 6.160 ;
      RECT 76.405 5.920 78.255 6.160 ;
      RECT 0.200 6.160 1.080 7.990 ;
      RECT 6.380 6.160 8.440 7.990 ;
      RECT 79.980 6.160 82.040 7.990 ;
      RECT 87.340 6.160 88.220 7.990 ;
      RECT 0.200 7.990 88.220 8.870 ;
    LAYER Metal2 ;
      RECT 40.380 0.000 40.680 3.650 ;
      RECT 47.740 0.000 48.040 3.650 ;
      RECT 89.020 0.000 89.320 10.270 ;
      RECT 10.940 0.600 11.240 3.650 ;
      RECT 18.300 0.600 18.600 3.650 ;
      RECT 25.660 0.600 25.960 3.650 ;
      RECT 33.020 0.600 33.320 3.650 ;
      RECT 55.100 0.600 55.400 3.650 ;
      RECT 62.460 0.600 62.760 3.650 ;
      RECT 69.820 0.600 70.120 3.650 ;
      RECT 77.180 0.600 77.480 3.650 ;
      RECT 10.740 3.650 11.440 3.890 ;
      RECT 18.100 3.650 18.800 3.890 ;
      RECT 25.460 3.650 26.160 3.890 ;
      RECT 32.820 3.650 33.520 3.890 ;
      RECT 40.180 3.650 40.880 3.890 ;
      RECT 47.540 3.650 48.240 3.890 ;
      RECT 54.900 3.650 55.600 3.890 ;
      RECT 62.260 3.650 62.960 3.890 ;
      RECT 69.620 3.650 70.320 3.890 ;
      RECT 76.980 3.650 77.680 3.890 ;
      RECT 2.805 4.125 4.655 5.680 ;
      RECT 7.560 4.125 80.860 5.680 ;
      RECT 83.765 4.125 85.615 5.680 ;
      RECT 10.740 5.920 11.440 6.160 ;
      RECT 18.100 5.920 18.800 6.160 ;
      RECT 25.460 5.920 26.160 6.160 ;
      RECT 32.820 5.920 33.520 6.160 ;
      RECT 40.180 5.920 40.880 6.160 ;
      RECT 47.540 5.920 48.240 6.160 ;
      RECT 54.900 5.920 55.600 6.160 ;
      RECT 62.260 5.920 62.960 6.160 ;
      RECT 69.620 5.920 70.320 6.160 ;
      RECT 76.980 5.920 77.680 6.160 ;
      RECT 10.940 6.160 11.240 9.670 ;
      RECT 18.300 6.160 18.600 9.670 ;
      RECT 25.660 6.160 25.960 9.670 ;
      RECT 33.020 6.160 33.320 9.670 ;
      RECT 40.380 6.160 40.680 10.270 ;
      RECT 47.740 6.160 48.040 10.270 ;
      RECT 55.100 6.160 55.400 9.670 ;
      RECT 62.460 6.160 62.760 9.670 ;
      RECT 69.820 6.160 70.120 9.670 ;
      RECT 77.180 6.160 77.480 9.670 ;
    LAYER Metal3 ;
      RECT 0.200 0.000 89.370 0.300 ;
  END
END npn_q0_qd

END LIBRARY
