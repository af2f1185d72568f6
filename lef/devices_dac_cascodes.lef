VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO devices_dac_cascodes
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN devices_dac_cascodes 0 0 ;
  SIZE 152.340 BY 35.420 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 139.830 0.270 140.130 33.210 ;
    END
  END VSS
  PIN VCAS
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 140.530 1.710 140.830 33.210 ;
    END
  END VCAS
  PIN M0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 141.230 1.710 141.530 33.210 ;
    END
  END M0
  PIN C0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 141.930 1.710 142.230 33.210 ;
    END
  END C0
  PIN M1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 142.630 1.710 142.930 33.210 ;
    END
  END M1
  PIN C1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 143.330 1.710 143.630 33.210 ;
    END
  END C1
  PIN M2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 144.030 1.710 144.330 33.210 ;
    END
  END M2
  PIN C2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 144.730 1.710 145.030 33.210 ;
    END
  END C2
  PIN M3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 145.430 1.710 145.730 33.210 ;
    END
  END M3
  PIN C3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 146.130 1.710 146.430 33.210 ;
    END
  END C3
  PIN M4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 146.830 1.710 147.130 33.210 ;
    END
  END M4
  PIN C4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 147.530 1.710 147.830 33.210 ;
    END
  END C4
  PIN M5
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 148.230 1.710 148.530 33.210 ;
    END
  END M5
  PIN C5
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 148.930 1.710 149.230 33.210 ;
    END
  END C5
  PIN M6
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 149.630 1.710 149.930 33.210 ;
    END
  END M6
  PIN C6
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 150.330 1.710 150.630 33.210 ;
    END
  END C6
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.030 152.310 0.910 ;
      RECT 0.030 0.910 0.910 34.510 ;
      RECT 151.430 0.910 152.310 34.510 ;
      RECT 1.850 1.850 140.130 2.450 ;
      RECT 2.010 2.450 2.310 9.090 ;
      RECT 6.200 2.450 6.500 9.090 ;
      RECT 134.040 2.450 134.340 9.090 ;
      RECT 138.230 2.450 138.530 9.090 ;
      RECT 6.900 3.090 7.200 9.090 ;
      RECT 11.090 3.690 11.390 9.090 ;
      RECT 11.790 4.290 12.090 9.090 ;
      RECT 16.680 4.290 16.980 9.090 ;
      RECT 15.980 4.890 16.280 9.090 ;
      RECT 20.870 4.890 21.170 9.090 ;
      RECT 21.570 5.490 21.870 9.090 ;
      RECT 26.460 5.490 26.760 9.090 ;
      RECT 31.350 5.490 31.650 9.090 ;
      RECT 36.240 5.490 36.540 9.090 ;
      RECT 25.760 6.090 26.060 9.090 ;
      RECT 30.650 6.090 30.950 9.090 ;
      RECT 35.540 6.090 35.840 9.090 ;
      RECT 40.430 6.090 40.730 9.090 ;
      RECT 41.130 6.690 41.430 9.090 ;
      RECT 46.020 6.690 46.320 9.090 ;
      RECT 50.910 6.690 51.210 9.090 ;
      RECT 55.800 6.690 56.100 9.090 ;
      RECT 60.690 6.690 60.990 9.090 ;
      RECT 65.580 6.690 65.880 9.090 ;
      RECT 70.470 6.690 70.770 9.090 ;
      RECT 75.360 6.690 75.660 9.090 ;
      RECT 45.320 7.290 45.620 9.090 ;
      RECT 50.210 7.290 50.510 9.090 ;
      RECT 55.100 7.290 55.400 9.090 ;
      RECT 59.990 7.290 60.290 9.090 ;
      RECT 64.880 7.290 65.180 9.090 ;
      RECT 69.770 7.290 70.070 9.090 ;
      RECT 74.660 7.290 74.960 9.090 ;
      RECT 79.550 7.290 79.850 9.090 ;
      RECT 80.250 7.890 80.550 9.090 ;
      RECT 85.140 7.890 85.440 9.090 ;
      RECT 90.030 7.890 90.330 9.090 ;
      RECT 94.920 7.890 95.220 9.090 ;
      RECT 99.810 7.890 100.110 9.090 ;
      RECT 104.700 7.890 105.000 9.090 ;
      RECT 109.590 7.890 109.890 9.090 ;
      RECT 114.480 7.890 114.780 9.090 ;
      RECT 119.370 7.890 119.670 9.090 ;
      RECT 124.260 7.890 124.560 9.090 ;
      RECT 129.150 7.890 129.450 9.090 ;
      RECT 84.440 8.490 84.740 9.090 ;
      RECT 89.330 8.490 89.630 9.090 ;
      RECT 94.220 8.490 94.520 9.090 ;
      RECT 99.110 8.490 99.410 9.090 ;
      RECT 104.000 8.490 104.300 9.090 ;
      RECT 108.890 8.490 109.190 9.090 ;
      RECT 113.780 8.490 114.080 9.090 ;
      RECT 118.670 8.490 118.970 9.090 ;
      RECT 123.560 8.490 123.860 9.090 ;
      RECT 128.450 8.490 128.750 9.090 ;
      RECT 133.340 8.490 133.640 9.090 ;
      RECT 2.080 9.090 2.240 9.590 ;
      RECT 6.270 9.090 6.430 9.590 ;
      RECT 6.970 9.090 7.130 9.690 ;
      RECT 11.160 9.090 11.320 9.690 ;
      RECT 11.860 9.090 12.020 9.690 ;
      RECT 16.050 9.090 16.210 9.690 ;
      RECT 16.750 9.090 16.910 9.690 ;
      RECT 20.940 9.090 21.100 9.690 ;
      RECT 21.640 9.090 21.800 9.690 ;
      RECT 25.830 9.090 25.990 9.690 ;
      RECT 26.530 9.090 26.690 9.690 ;
      RECT 30.720 9.090 30.880 9.690 ;
      RECT 31.420 9.090 31.580 9.690 ;
      RECT 35.610 9.090 35.770 9.690 ;
      RECT 36.310 9.090 36.470 9.690 ;
      RECT 40.500 9.090 40.660 9.690 ;
      RECT 41.200 9.090 41.360 9.690 ;
      RECT 45.390 9.090 45.550 9.690 ;
      RECT 46.090 9.090 46.250 9.690 ;
      RECT 50.280 9.090 50.440 9.690 ;
      RECT 50.980 9.090 51.140 9.690 ;
      RECT 55.170 9.090 55.330 9.690 ;
      RECT 55.870 9.090 56.030 9.690 ;
      RECT 60.060 9.090 60.220 9.690 ;
      RECT 60.760 9.090 60.920 9.690 ;
      RECT 64.950 9.090 65.110 9.690 ;
      RECT 65.650 9.090 65.810 9.690 ;
      RECT 69.840 9.090 70.000 9.690 ;
      RECT 70.540 9.090 70.700 9.690 ;
      RECT 74.730 9.090 74.890 9.690 ;
      RECT 75.430 9.090 75.590 9.690 ;
      RECT 79.620 9.090 79.780 9.690 ;
      RECT 80.320 9.090 80.480 9.690 ;
      RECT 84.510 9.090 84.670 9.690 ;
      RECT 85.210 9.090 85.370 9.690 ;
      RECT 89.400 9.090 89.560 9.690 ;
      RECT 90.100 9.090 90.260 9.690 ;
      RECT 94.290 9.090 94.450 9.690 ;
      RECT 94.990 9.090 95.150 9.690 ;
      RECT 99.180 9.090 99.340 9.690 ;
      RECT 99.880 9.090 100.040 9.690 ;
      RECT 104.070 9.090 104.230 9.690 ;
      RECT 104.770 9.090 104.930 9.690 ;
      RECT 108.960 9.090 109.120 9.690 ;
      RECT 109.660 9.090 109.820 9.690 ;
      RECT 113.850 9.090 114.010 9.690 ;
      RECT 114.550 9.090 114.710 9.690 ;
      RECT 118.740 9.090 118.900 9.690 ;
      RECT 119.440 9.090 119.600 9.690 ;
      RECT 123.630 9.090 123.790 9.690 ;
      RECT 124.330 9.090 124.490 9.690 ;
      RECT 128.520 9.090 128.680 9.690 ;
      RECT 129.220 9.090 129.380 9.690 ;
      RECT 133.410 9.090 133.570 9.690 ;
      RECT 134.110 9.090 134.270 9.590 ;
      RECT 138.300 9.090 138.460 9.590 ;
      RECT 2.080 9.590 6.430 10.150 ;
      RECT 134.110 9.590 138.460 10.150 ;
      RECT 7.315 9.890 10.975 10.150 ;
      RECT 12.205 9.890 15.865 10.150 ;
      RECT 17.095 9.890 20.755 10.150 ;
      RECT 21.985 9.890 25.645 10.150 ;
      RECT 26.875 9.890 30.535 10.150 ;
      RECT 31.765 9.890 35.425 10.150 ;
      RECT 36.655 9.890 40.315 10.150 ;
      RECT 41.545 9.890 45.205 10.150 ;
      RECT 46.435 9.890 50.095 10.150 ;
      RECT 51.325 9.890 54.985 10.150 ;
      RECT 56.215 9.890 59.875 10.150 ;
      RECT 61.105 9.890 64.765 10.150 ;
      RECT 65.995 9.890 69.655 10.150 ;
      RECT 70.885 9.890 74.545 10.150 ;
      RECT 75.775 9.890 79.435 10.150 ;
      RECT 80.665 9.890 84.325 10.150 ;
      RECT 85.555 9.890 89.215 10.150 ;
      RECT 90.445 9.890 94.105 10.150 ;
      RECT 95.335 9.890 98.995 10.150 ;
      RECT 100.225 9.890 103.885 10.150 ;
      RECT 105.115 9.890 108.775 10.150 ;
      RECT 110.005 9.890 113.665 10.150 ;
      RECT 114.895 9.890 118.555 10.150 ;
      RECT 119.785 9.890 123.445 10.150 ;
      RECT 124.675 9.890 128.335 10.150 ;
      RECT 129.565 9.890 133.225 10.150 ;
      RECT 8.995 10.150 9.295 10.970 ;
      RECT 13.885 10.150 14.185 10.970 ;
      RECT 18.775 10.150 19.075 10.970 ;
      RECT 23.665 10.150 23.965 10.970 ;
      RECT 28.555 10.150 28.855 10.970 ;
      RECT 33.445 10.150 33.745 10.970 ;
      RECT 38.335 10.150 38.635 10.970 ;
      RECT 43.225 10.150 43.525 10.970 ;
      RECT 48.115 10.150 48.415 10.970 ;
      RECT 53.005 10.150 53.305 10.970 ;
      RECT 57.895 10.150 58.195 10.970 ;
      RECT 62.785 10.150 63.085 10.970 ;
      RECT 67.675 10.150 67.975 10.970 ;
      RECT 72.565 10.150 72.865 10.970 ;
      RECT 77.455 10.150 77.755 10.970 ;
      RECT 82.345 10.150 82.645 10.970 ;
      RECT 87.235 10.150 87.535 10.970 ;
      RECT 92.125 10.150 92.425 10.970 ;
      RECT 97.015 10.150 97.315 10.970 ;
      RECT 101.905 10.150 102.205 10.970 ;
      RECT 106.795 10.150 107.095 10.970 ;
      RECT 111.685 10.150 111.985 10.970 ;
      RECT 116.575 10.150 116.875 10.970 ;
      RECT 121.465 10.150 121.765 10.970 ;
      RECT 126.355 10.150 126.655 10.970 ;
      RECT 131.245 10.150 131.545 10.970 ;
      RECT 1.850 11.610 140.130 12.210 ;
      RECT 2.010 12.210 2.310 15.250 ;
      RECT 6.200 12.210 6.500 15.250 ;
      RECT 134.040 12.210 134.340 15.250 ;
      RECT 138.230 12.210 138.530 15.250 ;
      RECT 6.900 12.850 7.200 15.250 ;
      RECT 11.790 12.850 12.090 15.250 ;
      RECT 16.680 12.850 16.980 15.250 ;
      RECT 21.570 12.850 21.870 15.250 ;
      RECT 26.460 12.850 26.760 15.250 ;
      RECT 31.350 12.850 31.650 15.250 ;
      RECT 36.240 12.850 36.540 15.250 ;
      RECT 41.130 12.850 41.430 15.250 ;
      RECT 46.020 12.850 46.320 15.250 ;
      RECT 50.910 12.850 51.210 15.250 ;
      RECT 55.800 12.850 56.100 15.250 ;
      RECT 60.690 12.850 60.990 15.250 ;
      RECT 65.580 12.850 65.880 15.250 ;
      RECT 70.470 12.850 70.770 15.250 ;
      RECT 75.360 12.850 75.660 15.250 ;
      RECT 80.250 12.850 80.550 15.250 ;
      RECT 85.140 12.850 85.440 15.250 ;
      RECT 90.030 12.850 90.330 15.250 ;
      RECT 94.920 12.850 95.220 15.250 ;
      RECT 99.810 12.850 100.110 15.250 ;
      RECT 104.700 12.850 105.000 15.250 ;
      RECT 11.090 13.450 11.390 15.250 ;
      RECT 15.980 13.450 16.280 15.250 ;
      RECT 20.870 13.450 21.170 15.250 ;
      RECT 25.760 13.450 26.060 15.250 ;
      RECT 30.650 13.450 30.950 15.250 ;
      RECT 35.540 13.450 35.840 15.250 ;
      RECT 40.430 13.450 40.730 15.250 ;
      RECT 45.320 13.450 45.620 15.250 ;
      RECT 50.210 13.450 50.510 15.250 ;
      RECT 55.100 13.450 55.400 15.250 ;
      RECT 59.990 13.450 60.290 15.250 ;
      RECT 64.880 13.450 65.180 15.250 ;
      RECT 69.770 13.450 70.070 15.250 ;
      RECT 74.660 13.450 74.960 15.250 ;
      RECT 79.550 13.450 79.850 15.250 ;
      RECT 84.440 13.450 84.740 15.250 ;
      RECT 89.330 13.450 89.630 15.250 ;
      RECT 94.220 13.450 94.520 15.250 ;
      RECT 99.110 13.450 99.410 15.250 ;
      RECT 104.000 13.450 104.300 15.250 ;
      RECT 108.890 13.450 109.190 15.250 ;
      RECT 109.590 14.050 109.890 15.250 ;
      RECT 114.480 14.050 114.780 15.250 ;
      RECT 119.370 14.050 119.670 15.250 ;
      RECT 124.260 14.050 124.560 15.250 ;
      RECT 129.150 14.050 129.450 15.250 ;
      RECT 113.780 14.650 114.080 15.250 ;
      RECT 118.670 14.650 118.970 15.250 ;
      RECT 123.560 14.650 123.860 15.250 ;
      RECT 128.450 14.650 128.750 15.250 ;
      RECT 133.340 14.650 133.640 15.250 ;
      RECT 2.080 15.250 2.240 15.750 ;
      RECT 6.270 15.250 6.430 15.750 ;
      RECT 6.970 15.250 7.130 15.850 ;
      RECT 11.160 15.250 11.320 15.850 ;
      RECT 11.860 15.250 12.020 15.850 ;
      RECT 16.050 15.250 16.210 15.850 ;
      RECT 16.750 15.250 16.910 15.850 ;
      RECT 20.940 15.250 21.100 15.850 ;
      RECT 21.640 15.250 21.800 15.850 ;
      RECT 25.830 15.250 25.990 15.850 ;
      RECT 26.530 15.250 26.690 15.850 ;
      RECT 30.720 15.250 30.880 15.850 ;
      RECT 31.420 15.250 31.580 15.850 ;
      RECT 35.610 15.250 35.770 15.850 ;
      RECT 36.310 15.250 36.470 15.850 ;
      RECT 40.500 15.250 40.660 15.850 ;
      RECT 41.200 15.250 41.360 15.850 ;
      RECT 45.390 15.250 45.550 15.850 ;
      RECT 46.090 15.250 46.250 15.850 ;
      RECT 50.280 15.250 50.440 15.850 ;
      RECT 50.980 15.250 51.140 15.850 ;
      RECT 55.170 15.250 55.330 15.850 ;
      RECT 55.870 15.250 56.030 15.850 ;
      RECT 60.060 15.250 60.220 15.850 ;
      RECT 60.760 15.250 60.920 15.850 ;
      RECT 64.950 15.250 65.110 15.850 ;
      RECT 65.650 15.250 65.810 15.850 ;
      RECT 69.840 15.250 70.000 15.850 ;
      RECT 70.540 15.250 70.700 15.850 ;
      RECT 74.730 15.250 74.890 15.850 ;
      RECT 75.430 15.250 75.590 15.850 ;
      RECT 79.620 15.250 79.780 15.850 ;
      RECT 80.320 15.250 80.480 15.850 ;
      RECT 84.510 15.250 84.670 15.850 ;
      RECT 85.210 15.250 85.370 15.850 ;
      RECT 89.400 15.250 89.560 15.850 ;
      RECT 90.100 15.250 90.260 15.850 ;
      RECT 94.290 15.250 94.450 15.850 ;
      RECT 94.990 15.250 95.150 15.850 ;
      RECT 99.180 15.250 99.340 15.850 ;
      RECT 99.880 15.250 100.040 15.850 ;
      RECT 104.070 15.250 104.230 15.850 ;
      RECT 104.770 15.250 104.930 15.850 ;
      RECT 108.960 15.250 109.120 15.850 ;
      RECT 109.660 15.250 109.820 15.850 ;
      RECT 113.850 15.250 114.010 15.850 ;
      RECT 114.550 15.250 114.710 15.850 ;
      RECT 118.740 15.250 118.900 15.850 ;
      RECT 119.440 15.250 119.600 15.850 ;
      RECT 123.630 15.250 123.790 15.850 ;
      RECT 124.330 15.250 124.490 15.850 ;
      RECT 128.520 15.250 128.680 15.850 ;
      RECT 129.220 15.250 129.380 15.850 ;
      RECT 133.410 15.250 133.570 15.850 ;
      RECT 134.110 15.250 134.270 15.750 ;
      RECT 138.300 15.250 138.460 15.750 ;
      RECT 2.080 15.750 6.430 16.310 ;
      RECT 134.110 15.750 138.460 16.310 ;
      RECT 7.315 16.050 10.975 16.310 ;
      RECT 12.205 16.050 15.865 16.310 ;
      RECT 17.095 16.050 20.755 16.310 ;
      RECT 21.985 16.050 25.645 16.310 ;
      RECT 26.875 16.050 30.535 16.310 ;
      RECT 31.765 16.050 35.425 16.310 ;
      RECT 36.655 16.050 40.315 16.310 ;
      RECT 41.545 16.050 45.205 16.310 ;
      RECT 46.435 16.050 50.095 16.310 ;
      RECT 51.325 16.050 54.985 16.310 ;
      RECT 56.215 16.050 59.875 16.310 ;
      RECT 61.105 16.050 64.765 16.310 ;
      RECT 65.995 16.050 69.655 16.310 ;
      RECT 70.885 16.050 74.545 16.310 ;
      RECT 75.775 16.050 79.435 16.310 ;
      RECT 80.665 16.050 84.325 16.310 ;
      RECT 85.555 16.050 89.215 16.310 ;
      RECT 90.445 16.050 94.105 16.310 ;
      RECT 95.335 16.050 98.995 16.310 ;
      RECT 100.225 16.050 103.885 16.310 ;
      RECT 105.115 16.050 108.775 16.310 ;
      RECT 110.005 16.050 113.665 16.310 ;
      RECT 114.895 16.050 118.555 16.310 ;
      RECT 119.785 16.050 123.445 16.310 ;
      RECT 124.675 16.050 128.335 16.310 ;
      RECT 129.565 16.050 133.225 16.310 ;
      RECT 8.995 16.310 9.295 17.130 ;
      RECT 13.885 16.310 14.185 17.130 ;
      RECT 18.775 16.310 19.075 17.130 ;
      RECT 23.665 16.310 23.965 17.130 ;
      RECT 28.555 16.310 28.855 17.130 ;
      RECT 33.445 16.310 33.745 17.130 ;
      RECT 38.335 16.310 38.635 17.130 ;
      RECT 43.225 16.310 43.525 17.130 ;
      RECT 48.115 16.310 48.415 17.130 ;
      RECT 53.005 16.310 53.305 17.130 ;
      RECT 57.895 16.310 58.195 17.130 ;
      RECT 62.785 16.310 63.085 17.130 ;
      RECT 67.675 16.310 67.975 17.130 ;
      RECT 72.565 16.310 72.865 17.130 ;
      RECT 77.455 16.310 77.755 17.130 ;
      RECT 82.345 16.310 82.645 17.130 ;
      RECT 87.235 16.310 87.535 17.130 ;
      RECT 92.125 16.310 92.425 17.130 ;
      RECT 97.015 16.310 97.315 17.130 ;
      RECT 101.905 16.310 102.205 17.130 ;
      RECT 106.795 16.310 107.095 17.130 ;
      RECT 111.685 16.310 111.985 17.130 ;
      RECT 116.575 16.310 116.875 17.130 ;
      RECT 121.465 16.310 121.765 17.130 ;
      RECT 126.355 16.310 126.655 17.130 ;
      RECT 131.245 16.310 131.545 17.130 ;
      RECT 1.850 17.770 140.130 18.370 ;
      RECT 2.010 18.370 2.310 21.410 ;
      RECT 6.200 18.370 6.500 21.410 ;
      RECT 134.040 18.370 134.340 21.410 ;
      RECT 138.230 18.370 138.530 21.410 ;
      RECT 6.900 19.010 7.200 21.410 ;
      RECT 11.790 19.010 12.090 21.410 ;
      RECT 16.680 19.010 16.980 21.410 ;
      RECT 21.570 19.010 21.870 21.410 ;
      RECT 26.460 19.010 26.760 21.410 ;
      RECT 31.350 19.010 31.650 21.410 ;
      RECT 36.240 19.010 36.540 21.410 ;
      RECT 41.130 19.010 41.430 21.410 ;
      RECT 46.020 19.010 46.320 21.410 ;
      RECT 50.910 19.010 51.210 21.410 ;
      RECT 55.800 19.010 56.100 21.410 ;
      RECT 11.090 19.610 11.390 21.410 ;
      RECT 15.980 19.610 16.280 21.410 ;
      RECT 20.870 19.610 21.170 21.410 ;
      RECT 25.760 19.610 26.060 21.410 ;
      RECT 30.650 19.610 30.950 21.410 ;
      RECT 35.540 19.610 35.840 21.410 ;
      RECT 40.430 19.610 40.730 21.410 ;
      RECT 45.320 19.610 45.620 21.410 ;
      RECT 50.210 19.610 50.510 21.410 ;
      RECT 55.100 19.610 55.400 21.410 ;
      RECT 59.990 19.610 60.290 21.410 ;
      RECT 60.690 20.210 60.990 21.410 ;
      RECT 65.580 20.210 65.880 21.410 ;
      RECT 70.470 20.210 70.770 21.410 ;
      RECT 75.360 20.210 75.660 21.410 ;
      RECT 80.250 20.210 80.550 21.410 ;
      RECT 85.140 20.210 85.440 21.410 ;
      RECT 90.030 20.210 90.330 21.410 ;
      RECT 94.920 20.210 95.220 21.410 ;
      RECT 99.810 20.210 100.110 21.410 ;
      RECT 104.700 20.210 105.000 21.410 ;
      RECT 109.590 20.210 109.890 21.410 ;
      RECT 114.480 20.210 114.780 21.410 ;
      RECT 119.370 20.210 119.670 21.410 ;
      RECT 124.260 20.210 124.560 21.410 ;
      RECT 129.150 20.210 129.450 21.410 ;
      RECT 64.880 20.810 65.180 21.410 ;
      RECT 69.770 20.810 70.070 21.410 ;
      RECT 74.660 20.810 74.960 21.410 ;
      RECT 79.550 20.810 79.850 21.410 ;
      RECT 84.440 20.810 84.740 21.410 ;
      RECT 89.330 20.810 89.630 21.410 ;
      RECT 94.220 20.810 94.520 21.410 ;
      RECT 99.110 20.810 99.410 21.410 ;
      RECT 104.000 20.810 104.300 21.410 ;
      RECT 108.890 20.810 109.190 21.410 ;
      RECT 113.780 20.810 114.080 21.410 ;
      RECT 118.670 20.810 118.970 21.410 ;
      RECT 123.560 20.810 123.860 21.410 ;
      RECT 128.450 20.810 128.750 21.410 ;
      RECT 133.340 20.810 133.640 21.410 ;
      RECT 2.080 21.410 2.240 21.910 ;
      RECT 6.270 21.410 6.430 21.910 ;
      RECT 6.970 21.410 7.130 22.010 ;
      RECT 11.160 21.410 11.320 22.010 ;
      RECT 11.860 21.410 12.020 22.010 ;
      RECT 16.050 21.410 16.210 22.010 ;
      RECT 16.750 21.410 16.910 22.010 ;
      RECT 20.940 21.410 21.100 22.010 ;
      RECT 21.640 21.410 21.800 22.010 ;
      RECT 25.830 21.410 25.990 22.010 ;
      RECT 26.530 21.410 26.690 22.010 ;
      RECT 30.720 21.410 30.880 22.010 ;
      RECT 31.420 21.410 31.580 22.010 ;
      RECT 35.610 21.410 35.770 22.010 ;
      RECT 36.310 21.410 36.470 22.010 ;
      RECT 40.500 21.410 40.660 22.010 ;
      RECT 41.200 21.410 41.360 22.010 ;
      RECT 45.390 21.410 45.550 22.010 ;
      RECT 46.090 21.410 46.250 22.010 ;
      RECT 50.280 21.410 50.440 22.010 ;
      RECT 50.980 21.410 51.140 22.010 ;
      RECT 55.170 21.410 55.330 22.010 ;
      RECT 55.870 21.410 56.030 22.010 ;
      RECT 60.060 21.410 60.220 22.010 ;
      RECT 60.760 21.410 60.920 22.010 ;
      RECT 64.950 21.410 65.110 22.010 ;
      RECT 65.650 21.410 65.810 22.010 ;
      RECT 69.840 21.410 70.000 22.010 ;
      RECT 70.540 21.410 70.700 22.010 ;
      RECT 74.730 21.410 74.890 22.010 ;
      RECT 75.430 21.410 75.590 22.010 ;
      RECT 79.620 21.410 79.780 22.010 ;
      RECT 80.320 21.410 80.480 22.010 ;
      RECT 84.510 21.410 84.670 22.010 ;
      RECT 85.210 21.410 85.370 22.010 ;
      RECT 89.400 21.410 89.560 22.010 ;
      RECT 90.100 21.410 90.260 22.010 ;
      RECT 94.290 21.410 94.450 22.010 ;
      RECT 94.990 21.410 95.150 22.010 ;
      RECT 99.180 21.410 99.340 22.010 ;
      RECT 99.880 21.410 100.040 22.010 ;
      RECT 104.070 21.410 104.230 22.010 ;
      RECT 104.770 21.410 104.930 22.010 ;
      RECT 108.960 21.410 109.120 22.010 ;
      RECT 109.660 21.410 109.820 22.010 ;
      RECT 113.850 21.410 114.010 22.010 ;
      RECT 114.550 21.410 114.710 22.010 ;
      RECT 118.740 21.410 118.900 22.010 ;
      RECT 119.440 21.410 119.600 22.010 ;
      RECT 123.630 21.410 123.790 22.010 ;
      RECT 124.330 21.410 124.490 22.010 ;
      RECT 128.520 21.410 128.680 22.010 ;
      RECT 129.220 21.410 129.380 22.010 ;
      RECT 133.410 21.410 133.570 22.010 ;
      RECT 134.110 21.410 134.270 21.910 ;
      RECT 138.300 21.410 138.460 21.910 ;
      RECT 2.080 21.910 6.430 22.470 ;
      RECT 134.110 21.910 138.460 22.470 ;
      RECT 7.315 22.210 10.975 22.470 ;
      RECT 12.205 22.210 15.865 22.470 ;
      RECT 17.095 22.210 20.755 22.470 ;
      RECT 21.985 22.210 25.645 22.470 ;
      RECT 26.875 22.210 30.535 22.470 ;
      RECT 31.765 22.210 35.425 22.470 ;
      RECT 36.655 22.210 40.315 22.470 ;
      RECT 41.545 22.210 45.205 22.470 ;
      RECT 46.435 22.210 50.095 22.470 ;
      RECT 51.325 22.210 54.985 22.470 ;
      RECT 56.215 22.210 59.875 22.470 ;
      RECT 61.105 22.210 64.765 22.470 ;
      RECT 65.995 22.210 69.655 22.470 ;
      RECT 70.885 22.210 74.545 22.470 ;
      RECT 75.775 22.210 79.435 22.470 ;
      RECT 80.665 22.210 84.325 22.470 ;
      RECT 85.555 22.210 89.215 22.470 ;
      RECT 90.445 22.210 94.105 22.470 ;
      RECT 95.335 22.210 98.995 22.470 ;
      RECT 100.225 22.210 103.885 22.470 ;
      RECT 105.115 22.210 108.775 22.470 ;
      RECT 110.005 22.210 113.665 22.470 ;
      RECT 114.895 22.210 118.555 22.470 ;
      RECT 119.785 22.210 123.445 22.470 ;
      RECT 124.675 22.210 128.335 22.470 ;
      RECT 129.565 22.210 133.225 22.470 ;
      RECT 8.995 22.470 9.295 23.290 ;
      RECT 13.885 22.470 14.185 23.290 ;
      RECT 18.775 22.470 19.075 23.290 ;
      RECT 23.665 22.470 23.965 23.290 ;
      RECT 28.555 22.470 28.855 23.290 ;
      RECT 33.445 22.470 33.745 23.290 ;
      RECT 38.335 22.470 38.635 23.290 ;
      RECT 43.225 22.470 43.525 23.290 ;
      RECT 48.115 22.470 48.415 23.290 ;
      RECT 53.005 22.470 53.305 23.290 ;
      RECT 57.895 22.470 58.195 23.290 ;
      RECT 62.785 22.470 63.085 23.290 ;
      RECT 67.675 22.470 67.975 23.290 ;
      RECT 72.565 22.470 72.865 23.290 ;
      RECT 77.455 22.470 77.755 23.290 ;
      RECT 82.345 22.470 82.645 23.290 ;
      RECT 87.235 22.470 87.535 23.290 ;
      RECT 92.125 22.470 92.425 23.290 ;
      RECT 97.015 22.470 97.315 23.290 ;
      RECT 101.905 22.470 102.205 23.290 ;
      RECT 106.795 22.470 107.095 23.290 ;
      RECT 111.685 22.470 111.985 23.290 ;
      RECT 116.575 22.470 116.875 23.290 ;
      RECT 121.465 22.470 121.765 23.290 ;
      RECT 126.355 22.470 126.655 23.290 ;
      RECT 131.245 22.470 131.545 23.290 ;
      RECT 1.850 23.930 140.130 24.530 ;
      RECT 2.010 24.530 2.310 26.370 ;
      RECT 6.200 24.530 6.500 26.370 ;
      RECT 134.040 24.530 134.340 26.370 ;
      RECT 138.230 24.530 138.530 26.370 ;
      RECT 6.900 25.170 7.200 26.370 ;
      RECT 11.790 25.170 12.090 26.370 ;
      RECT 16.680 25.170 16.980 26.370 ;
      RECT 21.570 25.170 21.870 26.370 ;
      RECT 26.460 25.170 26.760 26.370 ;
      RECT 31.350 25.170 31.650 26.370 ;
      RECT 36.240 25.170 36.540 26.370 ;
      RECT 41.130 25.170 41.430 26.370 ;
      RECT 46.020 25.170 46.320 26.370 ;
      RECT 50.910 25.170 51.210 26.370 ;
      RECT 55.800 25.170 56.100 26.370 ;
      RECT 60.690 25.170 60.990 26.370 ;
      RECT 65.580 25.170 65.880 26.370 ;
      RECT 70.470 25.170 70.770 26.370 ;
      RECT 75.360 25.170 75.660 26.370 ;
      RECT 80.250 25.170 80.550 26.370 ;
      RECT 85.140 25.170 85.440 26.370 ;
      RECT 90.030 25.170 90.330 26.370 ;
      RECT 94.920 25.170 95.220 26.370 ;
      RECT 99.810 25.170 100.110 26.370 ;
      RECT 104.700 25.170 105.000 26.370 ;
      RECT 109.590 25.170 109.890 26.370 ;
      RECT 114.480 25.170 114.780 26.370 ;
      RECT 119.370 25.170 119.670 26.370 ;
      RECT 124.260 25.170 124.560 26.370 ;
      RECT 129.150 25.170 129.450 26.370 ;
      RECT 11.090 25.770 11.390 26.370 ;
      RECT 15.980 25.770 16.280 26.370 ;
      RECT 20.870 25.770 21.170 26.370 ;
      RECT 25.760 25.770 26.060 26.370 ;
      RECT 30.650 25.770 30.950 26.370 ;
      RECT 35.540 25.770 35.840 26.370 ;
      RECT 40.430 25.770 40.730 26.370 ;
      RECT 45.320 25.770 45.620 26.370 ;
      RECT 50.210 25.770 50.510 26.370 ;
      RECT 55.100 25.770 55.400 26.370 ;
      RECT 59.990 25.770 60.290 26.370 ;
      RECT 64.880 25.770 65.180 26.370 ;
      RECT 69.770 25.770 70.070 26.370 ;
      RECT 74.660 25.770 74.960 26.370 ;
      RECT 79.550 25.770 79.850 26.370 ;
      RECT 84.440 25.770 84.740 26.370 ;
      RECT 89.330 25.770 89.630 26.370 ;
      RECT 94.220 25.770 94.520 26.370 ;
      RECT 99.110 25.770 99.410 26.370 ;
      RECT 104.000 25.770 104.300 26.370 ;
      RECT 108.890 25.770 109.190 26.370 ;
      RECT 113.780 25.770 114.080 26.370 ;
      RECT 118.670 25.770 118.970 26.370 ;
      RECT 123.560 25.770 123.860 26.370 ;
      RECT 128.450 25.770 128.750 26.370 ;
      RECT 133.340 25.770 133.640 26.370 ;
      RECT 2.080 26.370 2.240 26.870 ;
      RECT 6.270 26.370 6.430 26.870 ;
      RECT 6.970 26.370 7.130 26.970 ;
      RECT 11.160 26.370 11.320 26.970 ;
      RECT 11.860 26.370 12.020 26.970 ;
      RECT 16.050 26.370 16.210 26.970 ;
      RECT 16.750 26.370 16.910 26.970 ;
      RECT 20.940 26.370 21.100 26.970 ;
      RECT 21.640 26.370 21.800 26.970 ;
      RECT 25.830 26.370 25.990 26.970 ;
      RECT 26.530 26.370 26.690 26.970 ;
      RECT 30.720 26.370 30.880 26.970 ;
      RECT 31.420 26.370 31.580 26.970 ;
      RECT 35.610 26.370 35.770 26.970 ;
      RECT 36.310 26.370 36.470 26.970 ;
      RECT 40.500 26.370 40.660 26.970 ;
      RECT 41.200 26.370 41.360 26.970 ;
      RECT 45.390 26.370 45.550 26.970 ;
      RECT 46.090 26.370 46.250 26.970 ;
      RECT 50.280 26.370 50.440 26.970 ;
      RECT 50.980 26.370 51.140 26.970 ;
      RECT 55.170 26.370 55.330 26.970 ;
      RECT 55.870 26.370 56.030 26.970 ;
      RECT 60.060 26.370 60.220 26.970 ;
      RECT 60.760 26.370 60.920 26.970 ;
      RECT 64.950 26.370 65.110 26.970 ;
      RECT 65.650 26.370 65.810 26.970 ;
      RECT 69.840 26.370 70.000 26.970 ;
      RECT 70.540 26.370 70.700 26.970 ;
      RECT 74.730 26.370 74.890 26.970 ;
      RECT 75.430 26.370 75.590 26.970 ;
      RECT 79.620 26.370 79.780 26.970 ;
      RECT 80.320 26.370 80.480 26.970 ;
      RECT 84.510 26.370 84.670 26.970 ;
      RECT 85.210 26.370 85.370 26.970 ;
      RECT 89.400 26.370 89.560 26.970 ;
      RECT 90.100 26.370 90.260 26.970 ;
      RECT 94.290 26.370 94.450 26.970 ;
      RECT 94.990 26.370 95.150 26.970 ;
      RECT 99.180 26.370 99.340 26.970 ;
      RECT 99.880 26.370 100.040 26.970 ;
      RECT 104.070 26.370 104.230 26.970 ;
      RECT 104.770 26.370 104.930 26.970 ;
      RECT 108.960 26.370 109.120 26.970 ;
      RECT 109.660 26.370 109.820 26.970 ;
      RECT 113.850 26.370 114.010 26.970 ;
      RECT 114.550 26.370 114.710 26.970 ;
      RECT 118.740 26.370 118.900 26.970 ;
      RECT 119.440 26.370 119.600 26.970 ;
      RECT 123.630 26.370 123.790 26.970 ;
      RECT 124.330 26.370 124.490 26.970 ;
      RECT 128.520 26.370 128.680 26.970 ;
      RECT 129.220 26.370 129.380 26.970 ;
      RECT 133.410 26.370 133.570 26.970 ;
      RECT 134.110 26.370 134.270 26.870 ;
      RECT 138.300 26.370 138.460 26.870 ;
      RECT 2.080 26.870 6.430 27.430 ;
      RECT 134.110 26.870 138.460 27.430 ;
      RECT 7.315 27.170 10.975 27.430 ;
      RECT 12.205 27.170 15.865 27.430 ;
      RECT 17.095 27.170 20.755 27.430 ;
      RECT 21.985 27.170 25.645 27.430 ;
      RECT 26.875 27.170 30.535 27.430 ;
      RECT 31.765 27.170 35.425 27.430 ;
      RECT 36.655 27.170 40.315 27.430 ;
      RECT 41.545 27.170 45.205 27.430 ;
      RECT 46.435 27.170 50.095 27.430 ;
      RECT 51.325 27.170 54.985 27.430 ;
      RECT 56.215 27.170 59.875 27.430 ;
      RECT 61.105 27.170 64.765 27.430 ;
      RECT 65.995 27.170 69.655 27.430 ;
      RECT 70.885 27.170 74.545 27.430 ;
      RECT 75.775 27.170 79.435 27.430 ;
      RECT 80.665 27.170 84.325 27.430 ;
      RECT 85.555 27.170 89.215 27.430 ;
      RECT 90.445 27.170 94.105 27.430 ;
      RECT 95.335 27.170 98.995 27.430 ;
      RECT 100.225 27.170 103.885 27.430 ;
      RECT 105.115 27.170 108.775 27.430 ;
      RECT 110.005 27.170 113.665 27.430 ;
      RECT 114.895 27.170 118.555 27.430 ;
      RECT 119.785 27.170 123.445 27.430 ;
      RECT 124.675 27.170 128.335 27.430 ;
      RECT 129.565 27.170 133.225 27.430 ;
      RECT 8.995 27.430 9.295 28.250 ;
      RECT 13.885 27.430 14.185 28.250 ;
      RECT 18.775 27.430 19.075 28.250 ;
      RECT 23.665 27.430 23.965 28.250 ;
      RECT 28.555 27.430 28.855 28.250 ;
      RECT 33.445 27.430 33.745 28.250 ;
      RECT 38.335 27.430 38.635 28.250 ;
      RECT 43.225 27.430 43.525 28.250 ;
      RECT 48.115 27.430 48.415 28.250 ;
      RECT 53.005 27.430 53.305 28.250 ;
      RECT 57.895 27.430 58.195 28.250 ;
      RECT 62.785 27.430 63.085 28.250 ;
      RECT 67.675 27.430 67.975 28.250 ;
      RECT 72.565 27.430 72.865 28.250 ;
      RECT 77.455 27.430 77.755 28.250 ;
      RECT 82.345 27.430 82.645 28.250 ;
      RECT 87.235 27.430 87.535 28.250 ;
      RECT 92.125 27.430 92.425 28.250 ;
      RECT 97.015 27.430 97.315 28.250 ;
      RECT 101.905 27.430 102.205 28.250 ;
      RECT 106.795 27.430 107.095 28.250 ;
      RECT 111.685 27.430 111.985 28.250 ;
      RECT 116.575 27.430 116.875 28.250 ;
      RECT 121.465 27.430 121.765 28.250 ;
      RECT 126.355 27.430 126.655 28.250 ;
      RECT 131.245 27.430 131.545 28.250 ;
      RECT 1.825 28.890 140.130 29.490 ;
      RECT 2.010 29.490 2.310 31.330 ;
      RECT 6.200 29.490 6.500 31.330 ;
      RECT 119.370 29.490 119.670 31.330 ;
      RECT 123.560 29.490 123.860 31.330 ;
      RECT 6.900 30.130 7.200 31.330 ;
      RECT 11.790 30.130 12.090 31.330 ;
      RECT 16.680 30.130 16.980 31.330 ;
      RECT 21.570 30.130 21.870 31.330 ;
      RECT 26.460 30.130 26.760 31.330 ;
      RECT 31.350 30.130 31.650 31.330 ;
      RECT 36.240 30.130 36.540 31.330 ;
      RECT 41.130 30.130 41.430 31.330 ;
      RECT 46.020 30.130 46.320 31.330 ;
      RECT 50.910 30.130 51.210 31.330 ;
      RECT 55.800 30.130 56.100 31.330 ;
      RECT 60.690 30.130 60.990 31.330 ;
      RECT 65.580 30.130 65.880 31.330 ;
      RECT 70.470 30.130 70.770 31.330 ;
      RECT 75.360 30.130 75.660 31.330 ;
      RECT 80.250 30.130 80.550 31.330 ;
      RECT 85.140 30.130 85.440 31.330 ;
      RECT 90.030 30.130 90.330 31.330 ;
      RECT 94.920 30.130 95.220 31.330 ;
      RECT 99.810 30.130 100.110 31.330 ;
      RECT 104.700 30.130 105.000 31.330 ;
      RECT 109.590 30.130 109.890 31.330 ;
      RECT 114.480 30.130 114.780 31.330 ;
      RECT 11.090 30.730 11.390 31.330 ;
      RECT 15.980 30.730 16.280 31.330 ;
      RECT 20.870 30.730 21.170 31.330 ;
      RECT 25.760 30.730 26.060 31.330 ;
      RECT 30.650 30.730 30.950 31.330 ;
      RECT 35.540 30.730 35.840 31.330 ;
      RECT 40.430 30.730 40.730 31.330 ;
      RECT 45.320 30.730 45.620 31.330 ;
      RECT 50.210 30.730 50.510 31.330 ;
      RECT 55.100 30.730 55.400 31.330 ;
      RECT 59.990 30.730 60.290 31.330 ;
      RECT 64.880 30.730 65.180 31.330 ;
      RECT 69.770 30.730 70.070 31.330 ;
      RECT 74.660 30.730 74.960 31.330 ;
      RECT 79.550 30.730 79.850 31.330 ;
      RECT 84.440 30.730 84.740 31.330 ;
      RECT 89.330 30.730 89.630 31.330 ;
      RECT 94.220 30.730 94.520 31.330 ;
      RECT 99.110 30.730 99.410 31.330 ;
      RECT 104.000 30.730 104.300 31.330 ;
      RECT 108.890 30.730 109.190 31.330 ;
      RECT 113.780 30.730 114.080 31.330 ;
      RECT 118.670 30.730 118.970 31.330 ;
      RECT 2.080 31.330 2.240 31.830 ;
      RECT 6.270 31.330 6.430 31.830 ;
      RECT 6.970 31.330 7.130 31.930 ;
      RECT 11.160 31.330 11.320 31.930 ;
      RECT 11.860 31.330 12.020 31.930 ;
      RECT 16.050 31.330 16.210 31.930 ;
      RECT 16.750 31.330 16.910 31.930 ;
      RECT 20.940 31.330 21.100 31.930 ;
      RECT 21.640 31.330 21.800 31.930 ;
      RECT 25.830 31.330 25.990 31.930 ;
      RECT 26.530 31.330 26.690 31.930 ;
      RECT 30.720 31.330 30.880 31.930 ;
      RECT 31.420 31.330 31.580 31.930 ;
      RECT 35.610 31.330 35.770 31.930 ;
      RECT 36.310 31.330 36.470 31.930 ;
      RECT 40.500 31.330 40.660 31.930 ;
      RECT 41.200 31.330 41.360 31.930 ;
      RECT 45.390 31.330 45.550 31.930 ;
      RECT 46.090 31.330 46.250 31.930 ;
      RECT 50.280 31.330 50.440 31.930 ;
      RECT 50.980 31.330 51.140 31.930 ;
      RECT 55.170 31.330 55.330 31.930 ;
      RECT 55.870 31.330 56.030 31.930 ;
      RECT 60.060 31.330 60.220 31.930 ;
      RECT 60.760 31.330 60.920 31.930 ;
      RECT 64.950 31.330 65.110 31.930 ;
      RECT 65.650 31.330 65.810 31.930 ;
      RECT 69.840 31.330 70.000 31.930 ;
      RECT 70.540 31.330 70.700 31.930 ;
      RECT 74.730 31.330 74.890 31.930 ;
      RECT 75.430 31.330 75.590 31.930 ;
      RECT 79.620 31.330 79.780 31.930 ;
      RECT 80.320 31.330 80.480 31.930 ;
      RECT 84.510 31.330 84.670 31.930 ;
      RECT 85.210 31.330 85.370 31.930 ;
      RECT 89.400 31.330 89.560 31.930 ;
      RECT 90.100 31.330 90.260 31.930 ;
      RECT 94.290 31.330 94.450 31.930 ;
      RECT 94.990 31.330 95.150 31.930 ;
      RECT 99.180 31.330 99.340 31.930 ;
      RECT 99.880 31.330 100.040 31.930 ;
      RECT 104.070 31.330 104.230 31.930 ;
      RECT 104.770 31.330 104.930 31.930 ;
      RECT 108.960 31.330 109.120 31.930 ;
      RECT 109.660 31.330 109.820 31.930 ;
      RECT 113.850 31.330 114.010 31.930 ;
      RECT 114.550 31.330 114.710 31.930 ;
      RECT 118.740 31.330 118.900 31.930 ;
      RECT 119.440 31.330 119.600 31.830 ;
      RECT 123.630 31.330 123.790 31.830 ;
      RECT 2.080 31.830 6.430 32.390 ;
      RECT 119.440 31.830 123.790 32.390 ;
      RECT 7.315 32.130 10.975 32.390 ;
      RECT 12.205 32.130 15.865 32.390 ;
      RECT 17.095 32.130 20.755 32.390 ;
      RECT 21.985 32.130 25.645 32.390 ;
      RECT 26.875 32.130 30.535 32.390 ;
      RECT 31.765 32.130 35.425 32.390 ;
      RECT 36.655 32.130 40.315 32.390 ;
      RECT 41.545 32.130 45.205 32.390 ;
      RECT 46.435 32.130 50.095 32.390 ;
      RECT 51.325 32.130 54.985 32.390 ;
      RECT 56.215 32.130 59.875 32.390 ;
      RECT 61.105 32.130 64.765 32.390 ;
      RECT 65.995 32.130 69.655 32.390 ;
      RECT 70.885 32.130 74.545 32.390 ;
      RECT 75.775 32.130 79.435 32.390 ;
      RECT 80.665 32.130 84.325 32.390 ;
      RECT 85.555 32.130 89.215 32.390 ;
      RECT 90.445 32.130 94.105 32.390 ;
      RECT 95.335 32.130 98.995 32.390 ;
      RECT 100.225 32.130 103.885 32.390 ;
      RECT 105.115 32.130 108.775 32.390 ;
      RECT 110.005 32.130 113.665 32.390 ;
      RECT 114.895 32.130 118.555 32.390 ;
      RECT 8.995 32.390 9.295 33.210 ;
      RECT 13.885 32.390 14.185 33.210 ;
      RECT 18.775 32.390 19.075 33.210 ;
      RECT 23.665 32.390 23.965 33.210 ;
      RECT 28.555 32.390 28.855 33.210 ;
      RECT 33.445 32.390 33.745 33.210 ;
      RECT 38.335 32.390 38.635 33.210 ;
      RECT 43.225 32.390 43.525 33.210 ;
      RECT 48.115 32.390 48.415 33.210 ;
      RECT 53.005 32.390 53.305 33.210 ;
      RECT 57.895 32.390 58.195 33.210 ;
      RECT 62.785 32.390 63.085 33.210 ;
      RECT 67.675 32.390 67.975 33.210 ;
      RECT 72.565 32.390 72.865 33.210 ;
      RECT 77.455 32.390 77.755 33.210 ;
      RECT 82.345 32.390 82.645 33.210 ;
      RECT 87.235 32.390 87.535 33.210 ;
      RECT 92.125 32.390 92.425 33.210 ;
      RECT 97.015 32.390 97.315 33.210 ;
      RECT 101.905 32.390 102.205 33.210 ;
      RECT 106.795 32.390 107.095 33.210 ;
      RECT 111.685 32.390 111.985 33.210 ;
      RECT 116.575 32.390 116.875 33.210 ;
      RECT 0.030 34.510 152.310 35.390 ;
    LAYER Metal2 ;
      RECT 139.780 0.270 140.180 0.670 ;
      RECT 139.780 1.950 140.180 2.350 ;
      RECT 2.010 3.090 141.530 3.390 ;
      RECT 2.010 3.690 142.230 3.990 ;
      RECT 2.010 4.290 142.930 4.590 ;
      RECT 2.010 4.890 143.630 5.190 ;
      RECT 2.010 5.490 144.330 5.790 ;
      RECT 2.010 6.090 145.030 6.390 ;
      RECT 2.010 6.690 145.730 6.990 ;
      RECT 2.010 7.290 146.430 7.590 ;
      RECT 2.010 7.890 147.130 8.190 ;
      RECT 2.010 8.490 147.830 8.790 ;
      RECT 2.010 10.670 140.830 10.970 ;
      RECT 139.780 11.710 140.180 12.110 ;
      RECT 2.010 12.850 148.530 13.150 ;
      RECT 2.010 13.450 149.230 13.750 ;
      RECT 2.010 14.050 147.130 14.350 ;
      RECT 2.010 14.650 147.830 14.950 ;
      RECT 2.010 16.830 140.830 17.130 ;
      RECT 139.780 17.870 140.180 18.270 ;
      RECT 2.010 19.010 148.530 19.310 ;
      RECT 2.010 19.610 149.230 19.910 ;
      RECT 2.010 20.210 149.930 20.510 ;
      RECT 2.010 20.810 150.630 21.110 ;
      RECT 2.010 22.990 140.830 23.290 ;
      RECT 139.780 24.030 140.180 24.430 ;
      RECT 2.010 25.170 149.930 25.470 ;
      RECT 2.010 25.770 150.630 26.070 ;
      RECT 2.010 27.950 140.830 28.250 ;
      RECT 139.780 28.990 140.180 29.390 ;
      RECT 2.010 30.130 149.930 30.430 ;
      RECT 2.010 30.730 150.630 31.030 ;
      RECT 2.010 32.910 140.830 33.210 ;
  END
END devices_dac_cascodes

END LIBRARY
