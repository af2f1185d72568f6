VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO devices_dac_switches
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN devices_dac_switches 0 0 ;
  SIZE 69.870 BY 27.280 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 57.360 0.270 57.660 23.290 ;
    END
  END VSS
  PIN D0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 58.060 1.710 58.360 25.380 ;
    END
  END D0
  PIN C0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 58.760 1.710 59.060 23.290 ;
    END
  END C0
  PIN IOUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 59.460 1.710 59.760 23.290 ;
    END
  END IOUT
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 60.160 1.710 60.460 25.380 ;
    END
  END D1
  PIN C1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 60.860 1.710 61.160 23.290 ;
    END
  END C1
  PIN D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 61.560 1.710 61.860 25.380 ;
    END
  END D2
  PIN C2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 62.260 1.710 62.560 23.290 ;
    END
  END C2
  PIN D3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 62.960 1.710 63.260 25.380 ;
    END
  END D3
  PIN C3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 63.660 1.710 63.960 23.290 ;
    END
  END C3
  PIN D4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 64.360 1.710 64.660 25.380 ;
    END
  END D4
  PIN C4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 65.060 1.710 65.360 23.290 ;
    END
  END C4
  PIN D5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 65.760 1.710 66.060 25.380 ;
    END
  END D5
  PIN C5
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 66.460 1.710 66.760 23.290 ;
    END
  END C5
  PIN D6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 67.160 1.710 67.460 25.380 ;
    END
  END D6
  PIN C6
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 67.860 1.710 68.160 23.290 ;
    END
  END C6
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.030 69.840 0.910 ;
      RECT 0.030 0.910 0.910 26.370 ;
      RECT 68.960 0.910 69.840 26.370 ;
      RECT 1.850 1.850 57.660 2.450 ;
      RECT 2.010 2.450 2.310 7.290 ;
      RECT 2.520 2.450 2.820 7.290 ;
      RECT 55.250 2.450 55.550 7.290 ;
      RECT 55.760 2.450 56.060 7.290 ;
      RECT 3.220 3.090 3.520 7.290 ;
      RECT 3.730 3.690 4.030 7.290 ;
      RECT 4.940 3.690 5.240 7.290 ;
      RECT 6.150 3.690 6.450 7.290 ;
      RECT 7.360 3.690 7.660 7.290 ;
      RECT 8.570 3.690 8.870 7.290 ;
      RECT 9.780 3.690 10.080 7.290 ;
      RECT 10.990 3.690 11.290 7.290 ;
      RECT 12.200 3.690 12.500 7.290 ;
      RECT 13.410 3.690 13.710 7.290 ;
      RECT 14.620 3.690 14.920 7.290 ;
      RECT 15.830 3.690 16.130 7.290 ;
      RECT 17.040 3.690 17.340 7.290 ;
      RECT 18.250 3.690 18.550 7.290 ;
      RECT 19.460 3.690 19.760 7.290 ;
      RECT 20.670 3.690 20.970 7.290 ;
      RECT 21.880 3.690 22.180 7.290 ;
      RECT 23.090 3.690 23.390 7.290 ;
      RECT 24.300 3.690 24.600 7.290 ;
      RECT 25.510 3.690 25.810 7.290 ;
      RECT 26.720 3.690 27.020 7.290 ;
      RECT 27.930 3.690 28.230 7.290 ;
      RECT 29.140 3.690 29.440 7.290 ;
      RECT 30.350 3.690 30.650 7.290 ;
      RECT 31.560 3.690 31.860 7.290 ;
      RECT 32.770 3.690 33.070 7.290 ;
      RECT 33.980 3.690 34.280 7.290 ;
      RECT 35.190 3.690 35.490 7.290 ;
      RECT 36.400 3.690 36.700 7.290 ;
      RECT 37.610 3.690 37.910 7.290 ;
      RECT 38.820 3.690 39.120 7.290 ;
      RECT 40.030 3.690 40.330 7.290 ;
      RECT 41.240 3.690 41.540 7.290 ;
      RECT 42.450 3.690 42.750 7.290 ;
      RECT 43.660 3.690 43.960 7.290 ;
      RECT 44.870 3.690 45.170 7.290 ;
      RECT 46.080 3.690 46.380 7.290 ;
      RECT 47.290 3.690 47.590 7.290 ;
      RECT 48.500 3.690 48.800 7.290 ;
      RECT 49.710 3.690 50.010 7.290 ;
      RECT 50.920 3.690 51.220 7.290 ;
      RECT 52.130 3.690 52.430 7.290 ;
      RECT 53.340 3.690 53.640 7.290 ;
      RECT 54.550 3.690 54.850 7.290 ;
      RECT 4.430 4.290 4.730 7.290 ;
      RECT 5.640 4.290 5.940 7.290 ;
      RECT 6.850 4.890 7.150 7.290 ;
      RECT 8.060 4.890 8.360 7.290 ;
      RECT 9.270 4.890 9.570 7.290 ;
      RECT 10.480 4.890 10.780 7.290 ;
      RECT 11.690 5.490 11.990 7.290 ;
      RECT 12.900 5.490 13.200 7.290 ;
      RECT 14.110 5.490 14.410 7.290 ;
      RECT 15.320 5.490 15.620 7.290 ;
      RECT 16.530 5.490 16.830 7.290 ;
      RECT 17.740 5.490 18.040 7.290 ;
      RECT 18.950 5.490 19.250 7.290 ;
      RECT 20.160 5.490 20.460 7.290 ;
      RECT 21.370 6.090 21.670 7.290 ;
      RECT 22.580 6.090 22.880 7.290 ;
      RECT 23.790 6.090 24.090 7.290 ;
      RECT 25.000 6.090 25.300 7.290 ;
      RECT 26.210 6.090 26.510 7.290 ;
      RECT 27.420 6.090 27.720 7.290 ;
      RECT 28.630 6.090 28.930 7.290 ;
      RECT 29.840 6.090 30.140 7.290 ;
      RECT 31.050 6.090 31.350 7.290 ;
      RECT 32.260 6.090 32.560 7.290 ;
      RECT 33.470 6.090 33.770 7.290 ;
      RECT 34.680 6.090 34.980 7.290 ;
      RECT 35.890 6.090 36.190 7.290 ;
      RECT 37.100 6.090 37.400 7.290 ;
      RECT 38.310 6.090 38.610 7.290 ;
      RECT 39.520 6.090 39.820 7.290 ;
      RECT 40.730 6.690 41.030 7.290 ;
      RECT 41.940 6.690 42.240 7.290 ;
      RECT 43.150 6.690 43.450 7.290 ;
      RECT 44.360 6.690 44.660 7.290 ;
      RECT 45.570 6.690 45.870 7.290 ;
      RECT 46.780 6.690 47.080 7.290 ;
      RECT 47.990 6.690 48.290 7.290 ;
      RECT 49.200 6.690 49.500 7.290 ;
      RECT 50.410 6.690 50.710 7.290 ;
      RECT 51.620 6.690 51.920 7.290 ;
      RECT 52.830 6.690 53.130 7.290 ;
      RECT 54.040 6.690 54.340 7.290 ;
      RECT 2.080 7.290 2.240 7.790 ;
      RECT 2.590 7.290 2.750 7.790 ;
      RECT 3.290 7.290 3.450 7.890 ;
      RECT 3.800 7.290 3.960 7.890 ;
      RECT 4.500 7.290 4.660 7.890 ;
      RECT 5.010 7.290 5.170 7.890 ;
      RECT 5.710 7.290 5.870 7.890 ;
      RECT 6.220 7.290 6.380 7.890 ;
      RECT 6.920 7.290 7.080 7.890 ;
      RECT 7.430 7.290 7.590 7.890 ;
      RECT 8.130 7.290 8.290 7.890 ;
      RECT 8.640 7.290 8.800 7.890 ;
      RECT 9.340 7.290 9.500 7.890 ;
      RECT 9.850 7.290 10.010 7.890 ;
      RECT 10.550 7.290 10.710 7.890 ;
      RECT 11.060 7.290 11.220 7.890 ;
      RECT 11.760 7.290 11.920 7.890 ;
      RECT 12.270 7.290 12.430 7.890 ;
      RECT 12.970 7.290 13.130 7.890 ;
      RECT 13.480 7.290 13.640 7.890 ;
      RECT 14.180 7.290 14.340 7.890 ;
      RECT 14.690 7.290 14.850 7.890 ;
      RECT 15.390 7.290 15.550 7.890 ;
      RECT 15.900 7.290 16.060 7.890 ;
      RECT 16.600 7.290 16.760 7.890 ;
      RECT 17.110 7.290 17.270 7.890 ;
      RECT 17.810 7.290 17.970 7.890 ;
      RECT 18.320 7.290 18.480 7.890 ;
      RECT 19.020 7.290 19.180 7.890 ;
      RECT 19.530 7.290 19.690 7.890 ;
      RECT 20.230 7.290 20.390 7.890 ;
      RECT 20.740 7.290 20.900 7.890 ;
      RECT 21.440 7.290 21.600 7.890 ;
      RECT 21.950 7.290 22.110 7.890 ;
      RECT 22.650 7.290 22.810 7.890 ;
      RECT 23.160 7.290 23.320 7.890 ;
      RECT 23.860 7.290 24.020 7.890 ;
      RECT 24.370 7.290 24.530 7.890 ;
      RECT 25.070 7.290 25.230 7.890 ;
      RECT 25.580 7.290 25.740 7.890 ;
      RECT 26.280 7.290 26.440 7.890 ;
      RECT 26.790 7.290 26.950 7.890 ;
      RECT 27.490 7.290 27.650 7.890 ;
      RECT 28.000 7.290 28.160 7.890 ;
      RECT 28.700 7.290 28.860 7.890 ;
      RECT 29.210 7.290 29.370 7.890 ;
      RECT 29.910 7.290 30.070 7.890 ;
      RECT 30.420 7.290 30.580 7.890 ;
      RECT 31.120 7.290 31.280 7.890 ;
      RECT 31.630 7.290 31.790 7.890 ;
      RECT 32.330 7.290 32.490 7.890 ;
      RECT 32.840 7.290 33.000 7.890 ;
      RECT 33.540 7.290 33.700 7.890 ;
      RECT 34.050 7.290 34.210 7.890 ;
      RECT 34.750 7.290 34.910 7.890 ;
      RECT 35.260 7.290 35.420 7.890 ;
      RECT 35.960 7.290 36.120 7.890 ;
      RECT 36.470 7.290 36.630 7.890 ;
      RECT 37.170 7.290 37.330 7.890 ;
      RECT 37.680 7.290 37.840 7.890 ;
      RECT 38.380 7.290 38.540 7.890 ;
      RECT 38.890 7.290 39.050 7.890 ;
      RECT 39.590 7.290 39.750 7.890 ;
      RECT 40.100 7.290 40.260 7.890 ;
      RECT 40.800 7.290 40.960 7.890 ;
      RECT 41.310 7.290 41.470 7.890 ;
      RECT 42.010 7.290 42.170 7.890 ;
      RECT 42.520 7.290 42.680 7.890 ;
      RECT 43.220 7.290 43.380 7.890 ;
      RECT 43.730 7.290 43.890 7.890 ;
      RECT 44.430 7.290 44.590 7.890 ;
      RECT 44.940 7.290 45.100 7.890 ;
      RECT 45.640 7.290 45.800 7.890 ;
      RECT 46.150 7.290 46.310 7.890 ;
      RECT 46.850 7.290 47.010 7.890 ;
      RECT 47.360 7.290 47.520 7.890 ;
      RECT 48.060 7.290 48.220 7.890 ;
      RECT 48.570 7.290 48.730 7.890 ;
      RECT 49.270 7.290 49.430 7.890 ;
      RECT 49.780 7.290 49.940 7.890 ;
      RECT 50.480 7.290 50.640 7.890 ;
      RECT 50.990 7.290 51.150 7.890 ;
      RECT 51.690 7.290 51.850 7.890 ;
      RECT 52.200 7.290 52.360 7.890 ;
      RECT 52.900 7.290 53.060 7.890 ;
      RECT 53.410 7.290 53.570 7.890 ;
      RECT 54.110 7.290 54.270 7.890 ;
      RECT 54.620 7.290 54.780 7.890 ;
      RECT 55.320 7.290 55.480 7.790 ;
      RECT 55.830 7.290 55.990 7.790 ;
      RECT 2.080 7.790 2.750 8.350 ;
      RECT 55.320 7.790 55.990 8.350 ;
      RECT 3.445 8.090 3.805 8.350 ;
      RECT 4.655 8.090 5.015 8.350 ;
      RECT 5.865 8.090 6.225 8.350 ;
      RECT 7.075 8.090 7.435 8.350 ;
      RECT 8.285 8.090 8.645 8.350 ;
      RECT 9.495 8.090 9.855 8.350 ;
      RECT 10.705 8.090 11.065 8.350 ;
      RECT 11.915 8.090 12.275 8.350 ;
      RECT 13.125 8.090 13.485 8.350 ;
      RECT 14.335 8.090 14.695 8.350 ;
      RECT 15.545 8.090 15.905 8.350 ;
      RECT 16.755 8.090 17.115 8.350 ;
      RECT 17.965 8.090 18.325 8.350 ;
      RECT 19.175 8.090 19.535 8.350 ;
      RECT 20.385 8.090 20.745 8.350 ;
      RECT 21.595 8.090 21.955 8.350 ;
      RECT 22.805 8.090 23.165 8.350 ;
      RECT 24.015 8.090 24.375 8.350 ;
      RECT 25.225 8.090 25.585 8.350 ;
      RECT 26.435 8.090 26.795 8.350 ;
      RECT 27.645 8.090 28.005 8.350 ;
      RECT 28.855 8.090 29.215 8.350 ;
      RECT 30.065 8.090 30.425 8.350 ;
      RECT 31.275 8.090 31.635 8.350 ;
      RECT 32.485 8.090 32.845 8.350 ;
      RECT 33.695 8.090 34.055 8.350 ;
      RECT 34.905 8.090 35.265 8.350 ;
      RECT 36.115 8.090 36.475 8.350 ;
      RECT 37.325 8.090 37.685 8.350 ;
      RECT 38.535 8.090 38.895 8.350 ;
      RECT 39.745 8.090 40.105 8.350 ;
      RECT 40.955 8.090 41.315 8.350 ;
      RECT 42.165 8.090 42.525 8.350 ;
      RECT 43.375 8.090 43.735 8.350 ;
      RECT 44.585 8.090 44.945 8.350 ;
      RECT 45.795 8.090 46.155 8.350 ;
      RECT 47.005 8.090 47.365 8.350 ;
      RECT 48.215 8.090 48.575 8.350 ;
      RECT 49.425 8.090 49.785 8.350 ;
      RECT 50.635 8.090 50.995 8.350 ;
      RECT 51.845 8.090 52.205 8.350 ;
      RECT 53.055 8.090 53.415 8.350 ;
      RECT 54.265 8.090 54.625 8.350 ;
      RECT 3.475 8.350 3.775 9.170 ;
      RECT 4.685 8.350 4.985 9.770 ;
      RECT 5.895 8.350 6.195 9.770 ;
      RECT 7.105 8.350 7.405 10.370 ;
      RECT 8.315 8.350 8.615 10.370 ;
      RECT 9.525 8.350 9.825 10.370 ;
      RECT 10.735 8.350 11.035 10.370 ;
      RECT 11.945 8.350 12.245 10.970 ;
      RECT 13.155 8.350 13.455 10.970 ;
      RECT 14.365 8.350 14.665 10.970 ;
      RECT 15.575 8.350 15.875 10.970 ;
      RECT 16.785 8.350 17.085 10.970 ;
      RECT 17.995 8.350 18.295 10.970 ;
      RECT 19.205 8.350 19.505 10.970 ;
      RECT 20.415 8.350 20.715 10.970 ;
      RECT 21.625 8.350 21.925 11.570 ;
      RECT 22.835 8.350 23.135 11.570 ;
      RECT 24.045 8.350 24.345 11.570 ;
      RECT 25.255 8.350 25.555 11.570 ;
      RECT 26.465 8.350 26.765 11.570 ;
      RECT 27.675 8.350 27.975 11.570 ;
      RECT 28.885 8.350 29.185 11.570 ;
      RECT 30.095 8.350 30.395 11.570 ;
      RECT 31.305 8.350 31.605 11.570 ;
      RECT 32.515 8.350 32.815 11.570 ;
      RECT 33.725 8.350 34.025 11.570 ;
      RECT 34.935 8.350 35.235 11.570 ;
      RECT 36.145 8.350 36.445 11.570 ;
      RECT 37.355 8.350 37.655 11.570 ;
      RECT 38.565 8.350 38.865 11.570 ;
      RECT 39.775 8.350 40.075 11.570 ;
      RECT 40.985 8.350 41.285 12.170 ;
      RECT 42.195 8.350 42.495 12.170 ;
      RECT 43.405 8.350 43.705 12.170 ;
      RECT 44.615 8.350 44.915 12.170 ;
      RECT 45.825 8.350 46.125 12.170 ;
      RECT 47.035 8.350 47.335 12.170 ;
      RECT 48.245 8.350 48.545 12.170 ;
      RECT 49.455 8.350 49.755 12.170 ;
      RECT 50.665 8.350 50.965 12.170 ;
      RECT 51.875 8.350 52.175 12.170 ;
      RECT 53.085 8.350 53.385 12.170 ;
      RECT 54.295 8.350 54.595 12.170 ;
      RECT 1.850 12.810 57.660 13.410 ;
      RECT 2.010 13.410 2.310 15.850 ;
      RECT 2.520 13.410 2.820 15.850 ;
      RECT 55.250 13.410 55.550 15.850 ;
      RECT 55.760 13.410 56.060 15.850 ;
      RECT 3.220 14.050 3.520 15.850 ;
      RECT 4.430 14.050 4.730 15.850 ;
      RECT 5.640 14.050 5.940 15.850 ;
      RECT 6.850 14.050 7.150 15.850 ;
      RECT 8.060 14.050 8.360 15.850 ;
      RECT 9.270 14.050 9.570 15.850 ;
      RECT 10.480 14.050 10.780 15.850 ;
      RECT 11.690 14.050 11.990 15.850 ;
      RECT 12.900 14.050 13.200 15.850 ;
      RECT 14.110 14.050 14.410 15.850 ;
      RECT 15.320 14.050 15.620 15.850 ;
      RECT 16.530 14.050 16.830 15.850 ;
      RECT 17.740 14.050 18.040 15.850 ;
      RECT 18.950 14.050 19.250 15.850 ;
      RECT 20.160 14.050 20.460 15.850 ;
      RECT 21.370 14.050 21.670 15.850 ;
      RECT 22.580 14.050 22.880 15.850 ;
      RECT 23.790 14.050 24.090 15.850 ;
      RECT 25.000 14.050 25.300 15.850 ;
      RECT 26.210 14.050 26.510 15.850 ;
      RECT 27.420 14.050 27.720 15.850 ;
      RECT 28.630 14.050 28.930 15.850 ;
      RECT 29.840 14.050 30.140 15.850 ;
      RECT 3.730 14.650 4.030 15.850 ;
      RECT 4.940 14.650 5.240 15.850 ;
      RECT 6.150 14.650 6.450 15.850 ;
      RECT 7.360 14.650 7.660 15.850 ;
      RECT 8.570 14.650 8.870 15.850 ;
      RECT 9.780 14.650 10.080 15.850 ;
      RECT 10.990 14.650 11.290 15.850 ;
      RECT 12.200 14.650 12.500 15.850 ;
      RECT 13.410 14.650 13.710 15.850 ;
      RECT 14.620 14.650 14.920 15.850 ;
      RECT 15.830 14.650 16.130 15.850 ;
      RECT 17.040 14.650 17.340 15.850 ;
      RECT 18.250 14.650 18.550 15.850 ;
      RECT 19.460 14.650 19.760 15.850 ;
      RECT 20.670 14.650 20.970 15.850 ;
      RECT 21.880 14.650 22.180 15.850 ;
      RECT 23.090 14.650 23.390 15.850 ;
      RECT 24.300 14.650 24.600 15.850 ;
      RECT 25.510 14.650 25.810 15.850 ;
      RECT 26.720 14.650 27.020 15.850 ;
      RECT 27.930 14.650 28.230 15.850 ;
      RECT 29.140 14.650 29.440 15.850 ;
      RECT 30.350 14.650 30.650 15.850 ;
      RECT 31.560 14.650 31.860 15.850 ;
      RECT 32.770 14.650 33.070 15.850 ;
      RECT 33.980 14.650 34.280 15.850 ;
      RECT 35.190 14.650 35.490 15.850 ;
      RECT 36.400 14.650 36.700 15.850 ;
      RECT 37.610 14.650 37.910 15.850 ;
      RECT 38.820 14.650 39.120 15.850 ;
      RECT 40.030 14.650 40.330 15.850 ;
      RECT 41.240 14.650 41.540 15.850 ;
      RECT 42.450 14.650 42.750 15.850 ;
      RECT 43.660 14.650 43.960 15.850 ;
      RECT 44.870 14.650 45.170 15.850 ;
      RECT 46.080 14.650 46.380 15.850 ;
      RECT 47.290 14.650 47.590 15.850 ;
      RECT 48.500 14.650 48.800 15.850 ;
      RECT 49.710 14.650 50.010 15.850 ;
      RECT 50.920 14.650 51.220 15.850 ;
      RECT 52.130 14.650 52.430 15.850 ;
      RECT 53.340 14.650 53.640 15.850 ;
      RECT 54.550 14.650 54.850 15.850 ;
      RECT 31.050 15.250 31.350 15.850 ;
      RECT 32.260 15.250 32.560 15.850 ;
      RECT 33.470 15.250 33.770 15.850 ;
      RECT 34.680 15.250 34.980 15.850 ;
      RECT 35.890 15.250 36.190 15.850 ;
      RECT 37.100 15.250 37.400 15.850 ;
      RECT 38.310 15.250 38.610 15.850 ;
      RECT 39.520 15.250 39.820 15.850 ;
      RECT 40.730 15.250 41.030 15.850 ;
      RECT 41.940 15.250 42.240 15.850 ;
      RECT 43.150 15.250 43.450 15.850 ;
      RECT 44.360 15.250 44.660 15.850 ;
      RECT 45.570 15.250 45.870 15.850 ;
      RECT 46.780 15.250 47.080 15.850 ;
      RECT 47.990 15.250 48.290 15.850 ;
      RECT 49.200 15.250 49.500 15.850 ;
      RECT 50.410 15.250 50.710 15.850 ;
      RECT 51.620 15.250 51.920 15.850 ;
      RECT 52.830 15.250 53.130 15.850 ;
      RECT 54.040 15.250 54.340 15.850 ;
      RECT 2.080 15.850 2.240 16.350 ;
      RECT 2.590 15.850 2.750 16.350 ;
      RECT 3.290 15.850 3.450 16.450 ;
      RECT 3.800 15.850 3.960 16.450 ;
      RECT 4.500 15.850 4.660 16.450 ;
      RECT 5.010 15.850 5.170 16.450 ;
      RECT 5.710 15.850 5.870 16.450 ;
      RECT 6.220 15.850 6.380 16.450 ;
      RECT 6.920 15.850 7.080 16.450 ;
      RECT 7.430 15.850 7.590 16.450 ;
      RECT 8.130 15.850 8.290 16.450 ;
      RECT 8.640 15.850 8.800 16.450 ;
      RECT 9.340 15.850 9.500 16.450 ;
      RECT 9.850 15.850 10.010 16.450 ;
      RECT 10.550 15.850 10.710 16.450 ;
      RECT 11.060 15.850 11.220 16.450 ;
      RECT 11.760 15.850 11.920 16.450 ;
      RECT 12.270 15.850 12.430 16.450 ;
      RECT 12.970 15.850 13.130 16.450 ;
      RECT 13.480 15.850 13.640 16.450 ;
      RECT 14.180 15.850 14.340 16.450 ;
      RECT 14.690 15.850 14.850 16.450 ;
      RECT 15.390 15.850 15.550 16.450 ;
      RECT 15.900 15.850 16.060 16.450 ;
      RECT 16.600 15.850 16.760 16.450 ;
      RECT 17.110 15.850 17.270 16.450 ;
      RECT 17.810 15.850 17.970 16.450 ;
      RECT 18.320 15.850 18.480 16.450 ;
      RECT 19.020 15.850 19.180 16.450 ;
      RECT 19.530 15.850 19.690 16.450 ;
      RECT 20.230 15.850 20.390 16.450 ;
      RECT 20.740 15.850 20.900 16.450 ;
      RECT 21.440 15.850 21.600 16.450 ;
      RECT 21.950 15.850 22.110 16.450 ;
      RECT 22.650 15.850 22.810 16.450 ;
      RECT 23.160 15.850 23.320 16.450 ;
      RECT 23.860 15.850 24.020 16.450 ;
      RECT 24.370 15.850 24.530 16.450 ;
      RECT 25.070 15.850 25.230 16.450 ;
      RECT 25.580 15.850 25.740 16.450 ;
      RECT 26.280 15.850 26.440 16.450 ;
      RECT 26.790 15.850 26.950 16.450 ;
      RECT 27.490 15.850 27.650 16.450 ;
      RECT 28.000 15.850 28.160 16.450 ;
      RECT 28.700 15.850 28.860 16.450 ;
      RECT 29.210 15.850 29.370 16.450 ;
      RECT 29.910 15.850 30.070 16.450 ;
      RECT 30.420 15.850 30.580 16.450 ;
      RECT 31.120 15.850 31.280 16.450 ;
      RECT 31.630 15.850 31.790 16.450 ;
      RECT 32.330 15.850 32.490 16.450 ;
      RECT 32.840 15.850 33.000 16.450 ;
      RECT 33.540 15.850 33.700 16.450 ;
      RECT 34.050 15.850 34.210 16.450 ;
      RECT 34.750 15.850 34.910 16.450 ;
      RECT 35.260 15.850 35.420 16.450 ;
      RECT 35.960 15.850 36.120 16.450 ;
      RECT 36.470 15.850 36.630 16.450 ;
      RECT 37.170 15.850 37.330 16.450 ;
      RECT 37.680 15.850 37.840 16.450 ;
      RECT 38.380 15.850 38.540 16.450 ;
      RECT 38.890 15.850 39.050 16.450 ;
      RECT 39.590 15.850 39.750 16.450 ;
      RECT 40.100 15.850 40.260 16.450 ;
      RECT 40.800 15.850 40.960 16.450 ;
      RECT 41.310 15.850 41.470 16.450 ;
      RECT 42.010 15.850 42.170 16.450 ;
      RECT 42.520 15.850 42.680 16.450 ;
      RECT 43.220 15.850 43.380 16.450 ;
      RECT 43.730 15.850 43.890 16.450 ;
      RECT 44.430 15.850 44.590 16.450 ;
      RECT 44.940 15.850 45.100 16.450 ;
      RECT 45.640 15.850 45.800 16.450 ;
      RECT 46.150 15.850 46.310 16.450 ;
      RECT 46.850 15.850 47.010 16.450 ;
      RECT 47.360 15.850 47.520 16.450 ;
      RECT 48.060 15.850 48.220 16.450 ;
      RECT 48.570 15.850 48.730 16.450 ;
      RECT 49.270 15.850 49.430 16.450 ;
      RECT 49.780 15.850 49.940 16.450 ;
      RECT 50.480 15.850 50.640 16.450 ;
      RECT 50.990 15.850 51.150 16.450 ;
      RECT 51.690 15.850 51.850 16.450 ;
      RECT 52.200 15.850 52.360 16.450 ;
      RECT 52.900 15.850 53.060 16.450 ;
      RECT 53.410 15.850 53.570 16.450 ;
      RECT 54.110 15.850 54.270 16.450 ;
      RECT 54.620 15.850 54.780 16.450 ;
      RECT 55.320 15.850 55.480 16.350 ;
      RECT 55.830 15.850 55.990 16.350 ;
      RECT 2.080 16.350 2.750 16.910 ;
      RECT 55.320 16.350 55.990 16.910 ;
      RECT 3.445 16.650 3.805 16.910 ;
      RECT 4.655 16.650 5.015 16.910 ;
      RECT 5.865 16.650 6.225 16.910 ;
      RECT 7.075 16.650 7.435 16.910 ;
      RECT 8.285 16.650 8.645 16.910 ;
      RECT 9.495 16.650 9.855 16.910 ;
      RECT 10.705 16.650 11.065 16.910 ;
      RECT 11.915 16.650 12.275 16.910 ;
      RECT 13.125 16.650 13.485 16.910 ;
      RECT 14.335 16.650 14.695 16.910 ;
      RECT 15.545 16.650 15.905 16.910 ;
      RECT 16.755 16.650 17.115 16.910 ;
      RECT 17.965 16.650 18.325 16.910 ;
      RECT 19.175 16.650 19.535 16.910 ;
      RECT 20.385 16.650 20.745 16.910 ;
      RECT 21.595 16.650 21.955 16.910 ;
      RECT 22.805 16.650 23.165 16.910 ;
      RECT 24.015 16.650 24.375 16.910 ;
      RECT 25.225 16.650 25.585 16.910 ;
      RECT 26.435 16.650 26.795 16.910 ;
      RECT 27.645 16.650 28.005 16.910 ;
      RECT 28.855 16.650 29.215 16.910 ;
      RECT 30.065 16.650 30.425 16.910 ;
      RECT 31.275 16.650 31.635 16.910 ;
      RECT 32.485 16.650 32.845 16.910 ;
      RECT 33.695 16.650 34.055 16.910 ;
      RECT 34.905 16.650 35.265 16.910 ;
      RECT 36.115 16.650 36.475 16.910 ;
      RECT 37.325 16.650 37.685 16.910 ;
      RECT 38.535 16.650 38.895 16.910 ;
      RECT 39.745 16.650 40.105 16.910 ;
      RECT 40.955 16.650 41.315 16.910 ;
      RECT 42.165 16.650 42.525 16.910 ;
      RECT 43.375 16.650 43.735 16.910 ;
      RECT 44.585 16.650 44.945 16.910 ;
      RECT 45.795 16.650 46.155 16.910 ;
      RECT 47.005 16.650 47.365 16.910 ;
      RECT 48.215 16.650 48.575 16.910 ;
      RECT 49.425 16.650 49.785 16.910 ;
      RECT 50.635 16.650 50.995 16.910 ;
      RECT 51.845 16.650 52.205 16.910 ;
      RECT 53.055 16.650 53.415 16.910 ;
      RECT 54.265 16.650 54.625 16.910 ;
      RECT 3.475 16.910 3.775 17.730 ;
      RECT 4.685 16.910 4.985 17.730 ;
      RECT 5.895 16.910 6.195 17.730 ;
      RECT 7.105 16.910 7.405 17.730 ;
      RECT 8.315 16.910 8.615 17.730 ;
      RECT 9.525 16.910 9.825 17.730 ;
      RECT 10.735 16.910 11.035 17.730 ;
      RECT 11.945 16.910 12.245 17.730 ;
      RECT 13.155 16.910 13.455 17.730 ;
      RECT 14.365 16.910 14.665 17.730 ;
      RECT 15.575 16.910 15.875 17.730 ;
      RECT 16.785 16.910 17.085 17.730 ;
      RECT 17.995 16.910 18.295 17.730 ;
      RECT 19.205 16.910 19.505 17.730 ;
      RECT 20.415 16.910 20.715 17.730 ;
      RECT 21.625 16.910 21.925 17.730 ;
      RECT 22.835 16.910 23.135 17.730 ;
      RECT 24.045 16.910 24.345 17.730 ;
      RECT 25.255 16.910 25.555 17.730 ;
      RECT 26.465 16.910 26.765 17.730 ;
      RECT 27.675 16.910 27.975 17.730 ;
      RECT 28.885 16.910 29.185 17.730 ;
      RECT 30.095 16.910 30.395 17.730 ;
      RECT 31.305 16.910 31.605 18.330 ;
      RECT 32.515 16.910 32.815 18.330 ;
      RECT 33.725 16.910 34.025 18.330 ;
      RECT 34.935 16.910 35.235 18.330 ;
      RECT 36.145 16.910 36.445 18.330 ;
      RECT 37.355 16.910 37.655 18.330 ;
      RECT 38.565 16.910 38.865 18.330 ;
      RECT 39.775 16.910 40.075 18.330 ;
      RECT 40.985 16.910 41.285 18.330 ;
      RECT 42.195 16.910 42.495 18.330 ;
      RECT 43.405 16.910 43.705 18.330 ;
      RECT 44.615 16.910 44.915 18.330 ;
      RECT 45.825 16.910 46.125 18.330 ;
      RECT 47.035 16.910 47.335 18.330 ;
      RECT 48.245 16.910 48.545 18.330 ;
      RECT 49.455 16.910 49.755 18.330 ;
      RECT 50.665 16.910 50.965 18.330 ;
      RECT 51.875 16.910 52.175 18.330 ;
      RECT 53.085 16.910 53.385 18.330 ;
      RECT 54.295 16.910 54.595 18.330 ;
      RECT 1.850 18.970 57.660 19.570 ;
      RECT 2.010 19.570 2.310 21.410 ;
      RECT 2.520 19.570 2.820 21.410 ;
      RECT 52.830 19.570 53.130 21.410 ;
      RECT 53.340 19.570 53.640 21.410 ;
      RECT 3.220 20.210 3.520 21.410 ;
      RECT 4.430 20.210 4.730 21.410 ;
      RECT 5.640 20.210 5.940 21.410 ;
      RECT 6.850 20.210 7.150 21.410 ;
      RECT 8.060 20.210 8.360 21.410 ;
      RECT 9.270 20.210 9.570 21.410 ;
      RECT 10.480 20.210 10.780 21.410 ;
      RECT 11.690 20.210 11.990 21.410 ;
      RECT 12.900 20.210 13.200 21.410 ;
      RECT 14.110 20.210 14.410 21.410 ;
      RECT 15.320 20.210 15.620 21.410 ;
      RECT 16.530 20.210 16.830 21.410 ;
      RECT 17.740 20.210 18.040 21.410 ;
      RECT 18.950 20.210 19.250 21.410 ;
      RECT 20.160 20.210 20.460 21.410 ;
      RECT 21.370 20.210 21.670 21.410 ;
      RECT 22.580 20.210 22.880 21.410 ;
      RECT 23.790 20.210 24.090 21.410 ;
      RECT 25.000 20.210 25.300 21.410 ;
      RECT 26.210 20.210 26.510 21.410 ;
      RECT 27.420 20.210 27.720 21.410 ;
      RECT 28.630 20.210 28.930 21.410 ;
      RECT 29.840 20.210 30.140 21.410 ;
      RECT 31.050 20.210 31.350 21.410 ;
      RECT 32.260 20.210 32.560 21.410 ;
      RECT 33.470 20.210 33.770 21.410 ;
      RECT 34.680 20.210 34.980 21.410 ;
      RECT 35.890 20.210 36.190 21.410 ;
      RECT 37.100 20.210 37.400 21.410 ;
      RECT 38.310 20.210 38.610 21.410 ;
      RECT 39.520 20.210 39.820 21.410 ;
      RECT 40.730 20.210 41.030 21.410 ;
      RECT 41.940 20.210 42.240 21.410 ;
      RECT 43.150 20.210 43.450 21.410 ;
      RECT 44.360 20.210 44.660 21.410 ;
      RECT 45.570 20.210 45.870 21.410 ;
      RECT 46.780 20.210 47.080 21.410 ;
      RECT 47.990 20.210 48.290 21.410 ;
      RECT 49.200 20.210 49.500 21.410 ;
      RECT 50.410 20.210 50.710 21.410 ;
      RECT 51.620 20.210 51.920 21.410 ;
      RECT 3.730 20.810 4.030 21.410 ;
      RECT 4.940 20.810 5.240 21.410 ;
      RECT 6.150 20.810 6.450 21.410 ;
      RECT 7.360 20.810 7.660 21.410 ;
      RECT 8.570 20.810 8.870 21.410 ;
      RECT 9.780 20.810 10.080 21.410 ;
      RECT 10.990 20.810 11.290 21.410 ;
      RECT 12.200 20.810 12.500 21.410 ;
      RECT 13.410 20.810 13.710 21.410 ;
      RECT 14.620 20.810 14.920 21.410 ;
      RECT 15.830 20.810 16.130 21.410 ;
      RECT 17.040 20.810 17.340 21.410 ;
      RECT 18.250 20.810 18.550 21.410 ;
      RECT 19.460 20.810 19.760 21.410 ;
      RECT 20.670 20.810 20.970 21.410 ;
      RECT 21.880 20.810 22.180 21.410 ;
      RECT 23.090 20.810 23.390 21.410 ;
      RECT 24.300 20.810 24.600 21.410 ;
      RECT 25.510 20.810 25.810 21.410 ;
      RECT 26.720 20.810 27.020 21.410 ;
      RECT 27.930 20.810 28.230 21.410 ;
      RECT 29.140 20.810 29.440 21.410 ;
      RECT 30.350 20.810 30.650 21.410 ;
      RECT 31.560 20.810 31.860 21.410 ;
      RECT 32.770 20.810 33.070 21.410 ;
      RECT 33.980 20.810 34.280 21.410 ;
      RECT 35.190 20.810 35.490 21.410 ;
      RECT 36.400 20.810 36.700 21.410 ;
      RECT 37.610 20.810 37.910 21.410 ;
      RECT 38.820 20.810 39.120 21.410 ;
      RECT 40.030 20.810 40.330 21.410 ;
      RECT 41.240 20.810 41.540 21.410 ;
      RECT 42.450 20.810 42.750 21.410 ;
      RECT 43.660 20.810 43.960 21.410 ;
      RECT 44.870 20.810 45.170 21.410 ;
      RECT 46.080 20.810 46.380 21.410 ;
      RECT 47.290 20.810 47.590 21.410 ;
      RECT 48.500 20.810 48.800 21.410 ;
      RECT 49.710 20.810 50.010 21.410 ;
      RECT 50.920 20.810 51.220 21.410 ;
      RECT 52.130 20.810 52.430 21.410 ;
      RECT 2.080 21.410 2.240 21.910 ;
      RECT 2.590 21.410 2.750 21.910 ;
      RECT 3.290 21.410 3.450 22.010 ;
      RECT 3.800 21.410 3.960 22.010 ;
      RECT 4.500 21.410 4.660 22.010 ;
      RECT 5.010 21.410 5.170 22.010 ;
      RECT 5.710 21.410 5.870 22.010 ;
      RECT 6.220 21.410 6.380 22.010 ;
      RECT 6.920 21.410 7.080 22.010 ;
      RECT 7.430 21.410 7.590 22.010 ;
      RECT 8.130 21.410 8.290 22.010 ;
      RECT 8.640 21.410 8.800 22.010 ;
      RECT 9.340 21.410 9.500 22.010 ;
      RECT 9.850 21.410 10.010 22.010 ;
      RECT 10.550 21.410 10.710 22.010 ;
      RECT 11.060 21.410 11.220 22.010 ;
      RECT 11.760 21.410 11.920 22.010 ;
      RECT 12.270 21.410 12.430 22.010 ;
      RECT 12.970 21.410 13.130 22.010 ;
      RECT 13.480 21.410 13.640 22.010 ;
      RECT 14.180 21.410 14.340 22.010 ;
      RECT 14.690 21.410 14.850 22.010 ;
      RECT 15.390 21.410 15.550 22.010 ;
      RECT 15.900 21.410 16.060 22.010 ;
      RECT 16.600 21.410 16.760 22.010 ;
      RECT 17.110 21.410 17.270 22.010 ;
      RECT 17.810 21.410 17.970 22.010 ;
      RECT 18.320 21.410 18.480 22.010 ;
      RECT 19.020 21.410 19.180 22.010 ;
      RECT 19.530 21.410 19.690 22.010 ;
      RECT 20.230 21.410 20.390 22.010 ;
      RECT 20.740 21.410 20.900 22.010 ;
      RECT 21.440 21.410 21.600 22.010 ;
      RECT 21.950 21.410 22.110 22.010 ;
      RECT 22.650 21.410 22.810 22.010 ;
      RECT 23.160 21.410 23.320 22.010 ;
      RECT 23.860 21.410 24.020 22.010 ;
      RECT 24.370 21.410 24.530 22.010 ;
      RECT 25.070 21.410 25.230 22.010 ;
      RECT 25.580 21.410 25.740 22.010 ;
      RECT 26.280 21.410 26.440 22.010 ;
      RECT 26.790 21.410 26.950 22.010 ;
      RECT 27.490 21.410 27.650 22.010 ;
      RECT 28.000 21.410 28.160 22.010 ;
      RECT 28.700 21.410 28.860 22.010 ;
      RECT 29.210 21.410 29.370 22.010 ;
      RECT 29.910 21.410 30.070 22.010 ;
      RECT 30.420 21.410 30.580 22.010 ;
      RECT 31.120 21.410 31.280 22.010 ;
      RECT 31.630 21.410 31.790 22.010 ;
      RECT 32.330 21.410 32.490 22.010 ;
      RECT 32.840 21.410 33.000 22.010 ;
      RECT 33.540 21.410 33.700 22.010 ;
      RECT 34.050 21.410 34.210 22.010 ;
      RECT 34.750 21.410 34.910 22.010 ;
      RECT 35.260 21.410 35.420 22.010 ;
      RECT 35.960 21.410 36.120 22.010 ;
      RECT 36.470 21.410 36.630 22.010 ;
      RECT 37.170 21.410 37.330 22.010 ;
      RECT 37.680 21.410 37.840 22.010 ;
      RECT 38.380 21.410 38.540 22.010 ;
      RECT 38.890 21.410 39.050 22.010 ;
      RECT 39.590 21.410 39.750 22.010 ;
      RECT 40.100 21.410 40.260 22.010 ;
      RECT 40.800 21.410 40.960 22.010 ;
      RECT 41.310 21.410 41.470 22.010 ;
      RECT 42.010 21.410 42.170 22.010 ;
      RECT 42.520 21.410 42.680 22.010 ;
      RECT 43.220 21.410 43.380 22.010 ;
      RECT 43.730 21.410 43.890 22.010 ;
      RECT 44.430 21.410 44.590 22.010 ;
      RECT 44.940 21.410 45.100 22.010 ;
      RECT 45.640 21.410 45.800 22.010 ;
      RECT 46.150 21.410 46.310 22.010 ;
      RECT 46.850 21.410 47.010 22.010 ;
      RECT 47.360 21.410 47.520 22.010 ;
      RECT 48.060 21.410 48.220 22.010 ;
      RECT 48.570 21.410 48.730 22.010 ;
      RECT 49.270 21.410 49.430 22.010 ;
      RECT 49.780 21.410 49.940 22.010 ;
      RECT 50.480 21.410 50.640 22.010 ;
      RECT 50.990 21.410 51.150 22.010 ;
      RECT 51.690 21.410 51.850 22.010 ;
      RECT 52.200 21.410 52.360 22.010 ;
      RECT 52.900 21.410 53.060 21.910 ;
      RECT 53.410 21.410 53.570 21.910 ;
      RECT 2.080 21.910 2.750 22.470 ;
      RECT 52.900 21.910 53.570 22.470 ;
      RECT 3.445 22.210 3.805 22.470 ;
      RECT 4.655 22.210 5.015 22.470 ;
      RECT 5.865 22.210 6.225 22.470 ;
      RECT 7.075 22.210 7.435 22.470 ;
      RECT 8.285 22.210 8.645 22.470 ;
      RECT 9.495 22.210 9.855 22.470 ;
      RECT 10.705 22.210 11.065 22.470 ;
      RECT 11.915 22.210 12.275 22.470 ;
      RECT 13.125 22.210 13.485 22.470 ;
      RECT 14.335 22.210 14.695 22.470 ;
      RECT 15.545 22.210 15.905 22.470 ;
      RECT 16.755 22.210 17.115 22.470 ;
      RECT 17.965 22.210 18.325 22.470 ;
      RECT 19.175 22.210 19.535 22.470 ;
      RECT 20.385 22.210 20.745 22.470 ;
      RECT 21.595 22.210 21.955 22.470 ;
      RECT 22.805 22.210 23.165 22.470 ;
      RECT 24.015 22.210 24.375 22.470 ;
      RECT 25.225 22.210 25.585 22.470 ;
      RECT 26.435 22.210 26.795 22.470 ;
      RECT 27.645 22.210 28.005 22.470 ;
      RECT 28.855 22.210 29.215 22.470 ;
      RECT 30.065 22.210 30.425 22.470 ;
      RECT 31.275 22.210 31.635 22.470 ;
      RECT 32.485 22.210 32.845 22.470 ;
      RECT 33.695 22.210 34.055 22.470 ;
      RECT 34.905 22.210 35.265 22.470 ;
      RECT 36.115 22.210 36.475 22.470 ;
      RECT 37.325 22.210 37.685 22.470 ;
      RECT 38.535 22.210 38.895 22.470 ;
      RECT 39.745 22.210 40.105 22.470 ;
      RECT 40.955 22.210 41.315 22.470 ;
      RECT 42.165 22.210 42.525 22.470 ;
      RECT 43.375 22.210 43.735 22.470 ;
      RECT 44.585 22.210 44.945 22.470 ;
      RECT 45.795 22.210 46.155 22.470 ;
      RECT 47.005 22.210 47.365 22.470 ;
      RECT 48.215 22.210 48.575 22.470 ;
      RECT 49.425 22.210 49.785 22.470 ;
      RECT 50.635 22.210 50.995 22.470 ;
      RECT 51.845 22.210 52.205 22.470 ;
      RECT 3.475 22.470 3.775 23.290 ;
      RECT 4.685 22.470 4.985 23.290 ;
      RECT 5.895 22.470 6.195 23.290 ;
      RECT 7.105 22.470 7.405 23.290 ;
      RECT 8.315 22.470 8.615 23.290 ;
      RECT 9.525 22.470 9.825 23.290 ;
      RECT 10.735 22.470 11.035 23.290 ;
      RECT 11.945 22.470 12.245 23.290 ;
      RECT 13.155 22.470 13.455 23.290 ;
      RECT 14.365 22.470 14.665 23.290 ;
      RECT 15.575 22.470 15.875 23.290 ;
      RECT 16.785 22.470 17.085 23.290 ;
      RECT 17.995 22.470 18.295 23.290 ;
      RECT 19.205 22.470 19.505 23.290 ;
      RECT 20.415 22.470 20.715 23.290 ;
      RECT 21.625 22.470 21.925 23.290 ;
      RECT 22.835 22.470 23.135 23.290 ;
      RECT 24.045 22.470 24.345 23.290 ;
      RECT 25.255 22.470 25.555 23.290 ;
      RECT 26.465 22.470 26.765 23.290 ;
      RECT 27.675 22.470 27.975 23.290 ;
      RECT 28.885 22.470 29.185 23.290 ;
      RECT 30.095 22.470 30.395 23.290 ;
      RECT 31.305 22.470 31.605 23.290 ;
      RECT 32.515 22.470 32.815 23.290 ;
      RECT 33.725 22.470 34.025 23.290 ;
      RECT 34.935 22.470 35.235 23.290 ;
      RECT 36.145 22.470 36.445 23.290 ;
      RECT 37.355 22.470 37.655 23.290 ;
      RECT 38.565 22.470 38.865 23.290 ;
      RECT 39.775 22.470 40.075 23.290 ;
      RECT 40.985 22.470 41.285 23.290 ;
      RECT 42.195 22.470 42.495 23.290 ;
      RECT 43.405 22.470 43.705 23.290 ;
      RECT 44.615 22.470 44.915 23.290 ;
      RECT 45.825 22.470 46.125 23.290 ;
      RECT 47.035 22.470 47.335 23.290 ;
      RECT 48.245 22.470 48.545 23.290 ;
      RECT 49.455 22.470 49.755 23.290 ;
      RECT 50.665 22.470 50.965 23.290 ;
      RECT 51.875 22.470 52.175 23.290 ;
      RECT 57.910 24.880 58.510 25.480 ;
      RECT 60.010 24.880 60.610 25.480 ;
      RECT 61.410 24.880 62.010 25.480 ;
      RECT 62.810 24.880 63.410 25.480 ;
      RECT 64.210 24.880 64.810 25.480 ;
      RECT 65.610 24.880 66.210 25.480 ;
      RECT 67.010 24.880 67.610 25.480 ;
      RECT 0.030 26.370 69.840 27.250 ;
    LAYER Metal2 ;
      RECT 57.310 0.270 57.710 0.670 ;
      RECT 57.310 1.950 57.710 2.350 ;
      RECT 2.010 3.090 59.060 3.390 ;
      RECT 2.010 3.690 59.760 3.990 ;
      RECT 2.010 4.290 61.160 4.590 ;
      RECT 2.010 4.890 62.560 5.190 ;
      RECT 2.010 5.490 63.960 5.790 ;
      RECT 2.010 6.090 65.360 6.390 ;
      RECT 2.010 6.690 66.760 6.990 ;
      RECT 2.010 8.870 58.360 9.170 ;
      RECT 2.010 9.470 60.460 9.770 ;
      RECT 2.010 10.070 61.860 10.370 ;
      RECT 2.010 10.670 63.260 10.970 ;
      RECT 2.010 11.270 64.660 11.570 ;
      RECT 2.010 11.870 66.060 12.170 ;
      RECT 57.310 12.910 57.710 13.310 ;
      RECT 2.010 14.050 68.160 14.350 ;
      RECT 2.010 14.650 59.760 14.950 ;
      RECT 2.010 15.250 66.760 15.550 ;
      RECT 2.010 17.430 67.460 17.730 ;
      RECT 2.010 18.030 66.060 18.330 ;
      RECT 57.310 19.070 57.710 19.470 ;
      RECT 2.010 20.210 68.160 20.510 ;
      RECT 2.010 20.810 59.760 21.110 ;
      RECT 2.010 22.990 67.460 23.290 ;
      RECT 58.010 24.980 58.410 25.380 ;
      RECT 60.110 24.980 60.510 25.380 ;
      RECT 61.510 24.980 61.910 25.380 ;
      RECT 62.910 24.980 63.310 25.380 ;
      RECT 64.310 24.980 64.710 25.380 ;
      RECT 65.710 24.980 66.110 25.380 ;
      RECT 67.110 24.980 67.510 25.380 ;
  END
END devices_dac_switches

END LIBRARY
