VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO mirror_n7_r5
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mirror_n7_r5 0 0 ;
  SIZE 134.750 BY 69.220 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 126.440 0.270 126.740 67.510 ;
    END
  END VSS
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 127.140 1.710 127.440 67.510 ;
    END
  END G
  PIN REF
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 127.840 1.710 128.140 67.510 ;
    END
  END REF
  PIN D0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 128.540 1.710 128.840 67.510 ;
    END
  END D0
  PIN D1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 129.240 1.710 129.540 67.510 ;
    END
  END D1
  PIN D2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 129.940 1.710 130.240 67.510 ;
    END
  END D2
  PIN D3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 130.640 1.710 130.940 67.510 ;
    END
  END D3
  PIN D4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 131.340 1.710 131.640 67.510 ;
    END
  END D4
  PIN D5
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 132.040 1.710 132.340 67.510 ;
    END
  END D5
  PIN D6
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 132.740 1.710 133.040 67.510 ;
    END
  END D6
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.030 134.720 0.910 ;
      RECT 0.030 0.910 0.910 68.310 ;
      RECT 133.840 0.910 134.720 68.310 ;
      RECT 1.850 1.850 126.740 2.450 ;
      RECT 2.010 2.450 2.270 8.540 ;
      RECT 2.640 2.450 4.640 3.320 ;
      RECT 5.030 2.450 5.290 8.540 ;
      RECT 5.660 2.450 7.660 3.320 ;
      RECT 8.050 2.450 8.310 8.540 ;
      RECT 8.680 2.450 10.680 3.320 ;
      RECT 11.700 2.450 13.700 3.320 ;
      RECT 14.720 2.450 16.720 3.320 ;
      RECT 17.740 2.450 19.740 3.320 ;
      RECT 20.760 2.450 22.760 3.320 ;
      RECT 23.780 2.450 25.780 3.320 ;
      RECT 26.800 2.450 28.800 3.320 ;
      RECT 29.820 2.450 31.820 3.320 ;
      RECT 32.840 2.450 34.840 3.320 ;
      RECT 35.860 2.450 37.860 3.320 ;
      RECT 38.880 2.450 40.880 3.320 ;
      RECT 41.900 2.450 43.900 3.320 ;
      RECT 44.920 2.450 46.920 3.320 ;
      RECT 47.940 2.450 49.940 3.320 ;
      RECT 50.960 2.450 52.960 3.320 ;
      RECT 53.980 2.450 55.980 3.320 ;
      RECT 57.000 2.450 59.000 3.320 ;
      RECT 60.020 2.450 62.020 3.320 ;
      RECT 63.040 2.450 65.040 3.320 ;
      RECT 66.060 2.450 68.060 3.320 ;
      RECT 69.080 2.450 71.080 3.320 ;
      RECT 72.100 2.450 74.100 3.320 ;
      RECT 75.120 2.450 77.120 3.320 ;
      RECT 78.140 2.450 80.140 3.320 ;
      RECT 81.160 2.450 83.160 3.320 ;
      RECT 84.180 2.450 86.180 3.320 ;
      RECT 87.200 2.450 89.200 3.320 ;
      RECT 90.220 2.450 92.220 3.320 ;
      RECT 93.240 2.450 95.240 3.320 ;
      RECT 96.260 2.450 98.260 3.320 ;
      RECT 99.280 2.450 101.280 3.320 ;
      RECT 102.300 2.450 104.300 3.320 ;
      RECT 105.320 2.450 107.320 3.320 ;
      RECT 108.340 2.450 110.340 3.320 ;
      RECT 111.360 2.450 113.360 3.320 ;
      RECT 114.380 2.450 116.380 3.320 ;
      RECT 117.400 2.450 119.400 3.320 ;
      RECT 120.420 2.450 122.420 3.320 ;
      RECT 122.810 2.450 123.070 8.540 ;
      RECT 123.440 2.450 125.440 3.320 ;
      RECT 11.070 7.530 11.330 9.670 ;
      RECT 14.090 7.530 14.350 9.670 ;
      RECT 17.110 7.530 17.370 9.670 ;
      RECT 20.130 7.530 20.390 9.670 ;
      RECT 23.150 7.530 23.410 9.670 ;
      RECT 26.170 7.530 26.430 9.670 ;
      RECT 29.190 7.530 29.450 9.670 ;
      RECT 32.210 7.530 32.470 9.670 ;
      RECT 35.230 7.530 35.490 9.670 ;
      RECT 38.250 7.530 38.510 9.670 ;
      RECT 41.270 7.530 41.530 9.670 ;
      RECT 44.290 7.530 44.550 9.670 ;
      RECT 47.310 7.530 47.570 9.670 ;
      RECT 50.330 7.530 50.590 9.670 ;
      RECT 53.350 7.530 53.610 9.670 ;
      RECT 56.370 7.530 56.630 9.670 ;
      RECT 59.390 7.530 59.650 9.670 ;
      RECT 62.410 7.530 62.670 9.670 ;
      RECT 65.430 7.530 65.690 9.670 ;
      RECT 68.450 7.530 68.710 9.670 ;
      RECT 71.470 7.530 71.730 9.670 ;
      RECT 74.490 7.530 74.750 9.670 ;
      RECT 77.510 7.530 77.770 9.670 ;
      RECT 80.530 7.530 80.790 9.670 ;
      RECT 83.550 7.530 83.810 9.670 ;
      RECT 86.570 7.530 86.830 9.670 ;
      RECT 89.590 7.530 89.850 9.670 ;
      RECT 92.610 7.530 92.870 9.670 ;
      RECT 95.630 7.530 95.890 9.670 ;
      RECT 98.650 7.530 98.910 9.670 ;
      RECT 101.670 7.530 101.930 9.670 ;
      RECT 104.690 7.530 104.950 9.670 ;
      RECT 107.710 7.530 107.970 9.670 ;
      RECT 110.730 7.530 110.990 9.670 ;
      RECT 113.750 7.530 114.010 9.670 ;
      RECT 116.770 7.530 117.030 9.670 ;
      RECT 119.790 7.530 120.050 9.670 ;
      RECT 2.010 8.540 4.640 8.700 ;
      RECT 5.030 8.540 7.660 8.700 ;
      RECT 8.050 8.540 10.680 8.700 ;
      RECT 11.700 8.540 13.700 8.700 ;
      RECT 14.720 8.540 16.720 8.700 ;
      RECT 17.740 8.540 19.740 8.700 ;
      RECT 20.760 8.540 22.760 8.700 ;
      RECT 23.780 8.540 25.780 8.700 ;
      RECT 26.800 8.540 28.800 8.700 ;
      RECT 29.820 8.540 31.820 8.700 ;
      RECT 32.840 8.540 34.840 8.700 ;
      RECT 35.860 8.540 37.860 8.700 ;
      RECT 38.880 8.540 40.880 8.700 ;
      RECT 41.900 8.540 43.900 8.700 ;
      RECT 44.920 8.540 46.920 8.700 ;
      RECT 47.940 8.540 49.940 8.700 ;
      RECT 50.960 8.540 52.960 8.700 ;
      RECT 53.980 8.540 55.980 8.700 ;
      RECT 57.000 8.540 59.000 8.700 ;
      RECT 60.020 8.540 62.020 8.700 ;
      RECT 63.040 8.540 65.040 8.700 ;
      RECT 66.060 8.540 68.060 8.700 ;
      RECT 69.080 8.540 71.080 8.700 ;
      RECT 72.100 8.540 74.100 8.700 ;
      RECT 75.120 8.540 77.120 8.700 ;
      RECT 78.140 8.540 80.140 8.700 ;
      RECT 81.160 8.540 83.160 8.700 ;
      RECT 84.180 8.540 86.180 8.700 ;
      RECT 87.200 8.540 89.200 8.700 ;
      RECT 90.220 8.540 92.220 8.700 ;
      RECT 93.240 8.540 95.240 8.700 ;
      RECT 96.260 8.540 98.260 8.700 ;
      RECT 99.280 8.540 101.280 8.700 ;
      RECT 102.300 8.540 104.300 8.700 ;
      RECT 105.320 8.540 107.320 8.700 ;
      RECT 108.340 8.540 110.340 8.700 ;
      RECT 111.360 8.540 113.360 8.700 ;
      RECT 114.380 8.540 116.380 8.700 ;
      RECT 117.400 8.540 119.400 8.700 ;
      RECT 120.420 8.540 122.420 8.700 ;
      RECT 122.810 8.540 125.440 8.700 ;
      RECT 12.550 8.700 12.850 10.270 ;
      RECT 15.570 8.700 15.870 10.270 ;
      RECT 18.590 8.700 18.890 10.270 ;
      RECT 21.610 8.700 21.910 10.270 ;
      RECT 24.630 8.700 24.930 10.270 ;
      RECT 27.650 8.700 27.950 10.270 ;
      RECT 30.670 8.700 30.970 10.270 ;
      RECT 33.690 8.700 33.990 10.270 ;
      RECT 36.710 8.700 37.010 10.270 ;
      RECT 39.730 8.700 40.030 10.270 ;
      RECT 42.750 8.700 43.050 10.270 ;
      RECT 45.770 8.700 46.070 10.270 ;
      RECT 48.790 8.700 49.090 10.270 ;
      RECT 51.810 8.700 52.110 10.270 ;
      RECT 54.830 8.700 55.130 10.270 ;
      RECT 57.850 8.700 58.150 10.270 ;
      RECT 60.870 8.700 61.170 10.270 ;
      RECT 63.890 8.700 64.190 10.270 ;
      RECT 66.910 8.700 67.210 10.270 ;
      RECT 69.930 8.700 70.230 10.270 ;
      RECT 72.950 8.700 73.250 10.270 ;
      RECT 75.970 8.700 76.270 10.270 ;
      RECT 78.990 8.700 79.290 10.270 ;
      RECT 82.010 8.700 82.310 10.270 ;
      RECT 85.030 8.700 85.330 10.270 ;
      RECT 88.050 8.700 88.350 10.270 ;
      RECT 91.070 8.700 91.370 10.270 ;
      RECT 94.090 8.700 94.390 10.270 ;
      RECT 97.110 8.700 97.410 10.270 ;
      RECT 100.130 8.700 100.430 10.270 ;
      RECT 103.150 8.700 103.450 10.270 ;
      RECT 106.170 8.700 106.470 10.270 ;
      RECT 109.190 8.700 109.490 14.470 ;
      RECT 112.210 8.700 112.510 13.870 ;
      RECT 115.230 8.700 115.530 14.470 ;
      RECT 118.250 8.700 118.550 13.270 ;
      RECT 121.270 8.700 121.570 14.470 ;
      RECT 1.850 15.110 126.740 15.710 ;
      RECT 2.010 15.710 2.270 21.800 ;
      RECT 2.640 15.710 4.640 16.580 ;
      RECT 5.660 15.710 7.660 16.580 ;
      RECT 8.680 15.710 10.680 16.580 ;
      RECT 11.700 15.710 13.700 16.580 ;
      RECT 14.720 15.710 16.720 16.580 ;
      RECT 17.740 15.710 19.740 16.580 ;
      RECT 20.760 15.710 22.760 16.580 ;
      RECT 23.780 15.710 25.780 16.580 ;
      RECT 26.800 15.710 28.800 16.580 ;
      RECT 29.820 15.710 31.820 16.580 ;
      RECT 32.840 15.710 34.840 16.580 ;
      RECT 35.860 15.710 37.860 16.580 ;
      RECT 38.880 15.710 40.880 16.580 ;
      RECT 41.900 15.710 43.900 16.580 ;
      RECT 44.920 15.710 46.920 16.580 ;
      RECT 47.940 15.710 49.940 16.580 ;
      RECT 50.960 15.710 52.960 16.580 ;
      RECT 53.980 15.710 55.980 16.580 ;
      RECT 57.000 15.710 59.000 16.580 ;
      RECT 60.020 15.710 62.020 16.580 ;
      RECT 63.040 15.710 65.040 16.580 ;
      RECT 66.060 15.710 68.060 16.580 ;
      RECT 69.080 15.710 71.080 16.580 ;
      RECT 72.100 15.710 74.100 16.580 ;
      RECT 75.120 15.710 77.120 16.580 ;
      RECT 78.140 15.710 80.140 16.580 ;
      RECT 81.160 15.710 83.160 16.580 ;
      RECT 84.180 15.710 86.180 16.580 ;
      RECT 87.200 15.710 89.200 16.580 ;
      RECT 90.220 15.710 92.220 16.580 ;
      RECT 93.240 15.710 95.240 16.580 ;
      RECT 96.260 15.710 98.260 16.580 ;
      RECT 99.280 15.710 101.280 16.580 ;
      RECT 102.300 15.710 104.300 16.580 ;
      RECT 105.320 15.710 107.320 16.580 ;
      RECT 108.340 15.710 110.340 16.580 ;
      RECT 111.360 15.710 113.360 16.580 ;
      RECT 114.380 15.710 116.380 16.580 ;
      RECT 117.400 15.710 119.400 16.580 ;
      RECT 120.420 15.710 122.420 16.580 ;
      RECT 122.810 15.710 123.070 21.800 ;
      RECT 123.440 15.710 125.440 16.580 ;
      RECT 5.030 20.790 5.290 22.930 ;
      RECT 8.050 20.790 8.310 22.930 ;
      RECT 11.070 20.790 11.330 22.930 ;
      RECT 14.090 20.790 14.350 22.930 ;
      RECT 17.110 20.790 17.370 22.930 ;
      RECT 20.130 20.790 20.390 22.930 ;
      RECT 23.150 20.790 23.410 22.930 ;
      RECT 26.170 20.790 26.430 22.930 ;
      RECT 29.190 20.790 29.450 22.930 ;
      RECT 32.210 20.790 32.470 22.930 ;
      RECT 35.230 20.790 35.490 22.930 ;
      RECT 38.250 20.790 38.510 22.930 ;
      RECT 41.270 20.790 41.530 22.930 ;
      RECT 44.290 20.790 44.550 22.930 ;
      RECT 47.310 20.790 47.570 22.930 ;
      RECT 50.330 20.790 50.590 22.930 ;
      RECT 53.350 20.790 53.610 22.930 ;
      RECT 56.370 20.790 56.630 22.930 ;
      RECT 59.390 20.790 59.650 22.930 ;
      RECT 62.410 20.790 62.670 22.930 ;
      RECT 65.430 20.790 65.690 22.930 ;
      RECT 68.450 20.790 68.710 22.930 ;
      RECT 71.470 20.790 71.730 22.930 ;
      RECT 74.490 20.790 74.750 22.930 ;
      RECT 77.510 20.790 77.770 22.930 ;
      RECT 80.530 20.790 80.790 22.930 ;
      RECT 83.550 20.790 83.810 22.930 ;
      RECT 86.570 20.790 86.830 22.930 ;
      RECT 89.590 20.790 89.850 22.930 ;
      RECT 92.610 20.790 92.870 22.930 ;
      RECT 95.630 20.790 95.890 22.930 ;
      RECT 98.650 20.790 98.910 22.930 ;
      RECT 101.670 20.790 101.930 22.930 ;
      RECT 104.690 20.790 104.950 22.930 ;
      RECT 107.710 20.790 107.970 22.930 ;
      RECT 110.730 20.790 110.990 22.930 ;
      RECT 113.750 20.790 114.010 22.930 ;
      RECT 116.770 20.790 117.030 22.930 ;
      RECT 119.790 20.790 120.050 22.930 ;
      RECT 2.010 21.800 4.640 21.960 ;
      RECT 5.660 21.800 7.660 21.960 ;
      RECT 8.680 21.800 10.680 21.960 ;
      RECT 11.700 21.800 13.700 21.960 ;
      RECT 14.720 21.800 16.720 21.960 ;
      RECT 17.740 21.800 19.740 21.960 ;
      RECT 20.760 21.800 22.760 21.960 ;
      RECT 23.780 21.800 25.780 21.960 ;
      RECT 26.800 21.800 28.800 21.960 ;
      RECT 29.820 21.800 31.820 21.960 ;
      RECT 32.840 21.800 34.840 21.960 ;
      RECT 35.860 21.800 37.860 21.960 ;
      RECT 38.880 21.800 40.880 21.960 ;
      RECT 41.900 21.800 43.900 21.960 ;
      RECT 44.920 21.800 46.920 21.960 ;
      RECT 47.940 21.800 49.940 21.960 ;
      RECT 50.960 21.800 52.960 21.960 ;
      RECT 53.980 21.800 55.980 21.960 ;
      RECT 57.000 21.800 59.000 21.960 ;
      RECT 60.020 21.800 62.020 21.960 ;
      RECT 63.040 21.800 65.040 21.960 ;
      RECT 66.060 21.800 68.060 21.960 ;
      RECT 69.080 21.800 71.080 21.960 ;
      RECT 72.100 21.800 74.100 21.960 ;
      RECT 75.120 21.800 77.120 21.960 ;
      RECT 78.140 21.800 80.140 21.960 ;
      RECT 81.160 21.800 83.160 21.960 ;
      RECT 84.180 21.800 86.180 21.960 ;
      RECT 87.200 21.800 89.200 21.960 ;
      RECT 90.220 21.800 92.220 21.960 ;
      RECT 93.240 21.800 95.240 21.960 ;
      RECT 96.260 21.800 98.260 21.960 ;
      RECT 99.280 21.800 101.280 21.960 ;
      RECT 102.300 21.800 104.300 21.960 ;
      RECT 105.320 21.800 107.320 21.960 ;
      RECT 108.340 21.800 110.340 21.960 ;
      RECT 111.360 21.800 113.360 21.960 ;
      RECT 114.380 21.800 116.380 21.960 ;
      RECT 117.400 21.800 119.400 21.960 ;
      RECT 120.420 21.800 122.420 21.960 ;
      RECT 122.810 21.800 125.440 21.960 ;
      RECT 6.510 21.960 6.810 26.530 ;
      RECT 9.530 21.960 9.830 27.730 ;
      RECT 12.550 21.960 12.850 27.130 ;
      RECT 15.570 21.960 15.870 27.730 ;
      RECT 18.590 21.960 18.890 25.930 ;
      RECT 21.610 21.960 21.910 27.730 ;
      RECT 24.630 21.960 24.930 27.130 ;
      RECT 27.650 21.960 27.950 27.730 ;
      RECT 30.670 21.960 30.970 26.530 ;
      RECT 33.690 21.960 33.990 27.730 ;
      RECT 36.710 21.960 37.010 27.130 ;
      RECT 39.730 21.960 40.030 27.730 ;
      RECT 42.750 21.960 43.050 24.730 ;
      RECT 45.770 21.960 46.070 27.730 ;
      RECT 48.790 21.960 49.090 27.130 ;
      RECT 51.810 21.960 52.110 27.730 ;
      RECT 54.830 21.960 55.130 26.530 ;
      RECT 57.850 21.960 58.150 27.730 ;
      RECT 60.870 21.960 61.170 27.130 ;
      RECT 63.890 21.960 64.190 27.730 ;
      RECT 66.910 21.960 67.210 25.930 ;
      RECT 69.930 21.960 70.230 27.730 ;
      RECT 72.950 21.960 73.250 27.130 ;
      RECT 75.970 21.960 76.270 27.730 ;
      RECT 78.990 21.960 79.290 26.530 ;
      RECT 82.010 21.960 82.310 27.730 ;
      RECT 85.030 21.960 85.330 27.130 ;
      RECT 88.050 21.960 88.350 27.730 ;
      RECT 91.070 21.960 91.370 25.330 ;
      RECT 94.090 21.960 94.390 27.730 ;
      RECT 97.110 21.960 97.410 27.130 ;
      RECT 100.130 21.960 100.430 27.730 ;
      RECT 103.150 21.960 103.450 26.530 ;
      RECT 106.170 21.960 106.470 27.730 ;
      RECT 109.190 21.960 109.490 27.130 ;
      RECT 112.210 21.960 112.510 27.730 ;
      RECT 115.230 21.960 115.530 25.930 ;
      RECT 118.250 21.960 118.550 27.730 ;
      RECT 121.270 21.960 121.570 27.130 ;
      RECT 1.850 28.370 126.740 28.970 ;
      RECT 2.010 28.970 2.270 35.060 ;
      RECT 2.640 28.970 4.640 29.840 ;
      RECT 5.660 28.970 7.660 29.840 ;
      RECT 8.680 28.970 10.680 29.840 ;
      RECT 11.700 28.970 13.700 29.840 ;
      RECT 14.720 28.970 16.720 29.840 ;
      RECT 17.740 28.970 19.740 29.840 ;
      RECT 20.760 28.970 22.760 29.840 ;
      RECT 23.780 28.970 25.780 29.840 ;
      RECT 26.800 28.970 28.800 29.840 ;
      RECT 29.820 28.970 31.820 29.840 ;
      RECT 32.840 28.970 34.840 29.840 ;
      RECT 35.860 28.970 37.860 29.840 ;
      RECT 38.880 28.970 40.880 29.840 ;
      RECT 41.900 28.970 43.900 29.840 ;
      RECT 44.920 28.970 46.920 29.840 ;
      RECT 47.940 28.970 49.940 29.840 ;
      RECT 50.960 28.970 52.960 29.840 ;
      RECT 53.980 28.970 55.980 29.840 ;
      RECT 57.000 28.970 59.000 29.840 ;
      RECT 60.020 28.970 62.020 29.840 ;
      RECT 63.040 28.970 65.040 29.840 ;
      RECT 66.060 28.970 68.060 29.840 ;
      RECT 69.080 28.970 71.080 29.840 ;
      RECT 72.100 28.970 74.100 29.840 ;
      RECT 75.120 28.970 77.120 29.840 ;
      RECT 78.140 28.970 80.140 29.840 ;
      RECT 81.160 28.970 83.160 29.840 ;
      RECT 84.180 28.970 86.180 29.840 ;
      RECT 87.200 28.970 89.200 29.840 ;
      RECT 90.220 28.970 92.220 29.840 ;
      RECT 93.240 28.970 95.240 29.840 ;
      RECT 96.260 28.970 98.260 29.840 ;
      RECT 99.280 28.970 101.280 29.840 ;
      RECT 102.300 28.970 104.300 29.840 ;
      RECT 105.320 28.970 107.320 29.840 ;
      RECT 108.340 28.970 110.340 29.840 ;
      RECT 111.360 28.970 113.360 29.840 ;
      RECT 114.380 28.970 116.380 29.840 ;
      RECT 117.400 28.970 119.400 29.840 ;
      RECT 120.420 28.970 122.420 29.840 ;
      RECT 122.810 28.970 123.070 35.060 ;
      RECT 123.440 28.970 125.440 29.840 ;
      RECT 5.030 34.050 5.290 36.190 ;
      RECT 8.050 34.050 8.310 36.190 ;
      RECT 11.070 34.050 11.330 36.190 ;
      RECT 14.090 34.050 14.350 36.190 ;
      RECT 17.110 34.050 17.370 36.190 ;
      RECT 20.130 34.050 20.390 36.190 ;
      RECT 23.150 34.050 23.410 36.190 ;
      RECT 26.170 34.050 26.430 36.190 ;
      RECT 29.190 34.050 29.450 36.190 ;
      RECT 32.210 34.050 32.470 36.190 ;
      RECT 35.230 34.050 35.490 36.190 ;
      RECT 38.250 34.050 38.510 36.190 ;
      RECT 41.270 34.050 41.530 36.190 ;
      RECT 44.290 34.050 44.550 36.190 ;
      RECT 47.310 34.050 47.570 36.190 ;
      RECT 50.330 34.050 50.590 36.190 ;
      RECT 53.350 34.050 53.610 36.190 ;
      RECT 56.370 34.050 56.630 36.190 ;
      RECT 59.390 34.050 59.650 36.190 ;
      RECT 62.410 34.050 62.670 36.190 ;
      RECT 65.430 34.050 65.690 36.190 ;
      RECT 68.450 34.050 68.710 36.190 ;
      RECT 71.470 34.050 71.730 36.190 ;
      RECT 74.490 34.050 74.750 36.190 ;
      RECT 77.510 34.050 77.770 36.190 ;
      RECT 80.530 34.050 80.790 36.190 ;
      RECT 83.550 34.050 83.810 36.190 ;
      RECT 86.570 34.050 86.830 36.190 ;
      RECT 89.590 34.050 89.850 36.190 ;
      RECT 92.610 34.050 92.870 36.190 ;
      RECT 95.630 34.050 95.890 36.190 ;
      RECT 98.650 34.050 98.910 36.190 ;
      RECT 101.670 34.050 101.930 36.190 ;
      RECT 104.690 34.050 104.950 36.190 ;
      RECT 107.710 34.050 107.970 36.190 ;
      RECT 110.730 34.050 110.990 36.190 ;
      RECT 113.750 34.050 114.010 36.190 ;
      RECT 116.770 34.050 117.030 36.190 ;
      RECT 119.790 34.050 120.050 36.190 ;
      RECT 2.010 35.060 4.640 35.220 ;
      RECT 5.660 35.060 7.660 35.220 ;
      RECT 8.680 35.060 10.680 35.220 ;
      RECT 11.700 35.060 13.700 35.220 ;
      RECT 14.720 35.060 16.720 35.220 ;
      RECT 17.740 35.060 19.740 35.220 ;
      RECT 20.760 35.060 22.760 35.220 ;
      RECT 23.780 35.060 25.780 35.220 ;
      RECT 26.800 35.060 28.800 35.220 ;
      RECT 29.820 35.060 31.820 35.220 ;
      RECT 32.840 35.060 34.840 35.220 ;
      RECT 35.860 35.060 37.860 35.220 ;
      RECT 38.880 35.060 40.880 35.220 ;
      RECT 41.900 35.060 43.900 35.220 ;
      RECT 44.920 35.060 46.920 35.220 ;
      RECT 47.940 35.060 49.940 35.220 ;
      RECT 50.960 35.060 52.960 35.220 ;
      RECT 53.980 35.060 55.980 35.220 ;
      RECT 57.000 35.060 59.000 35.220 ;
      RECT 60.020 35.060 62.020 35.220 ;
      RECT 63.040 35.060 65.040 35.220 ;
      RECT 66.060 35.060 68.060 35.220 ;
      RECT 69.080 35.060 71.080 35.220 ;
      RECT 72.100 35.060 74.100 35.220 ;
      RECT 75.120 35.060 77.120 35.220 ;
      RECT 78.140 35.060 80.140 35.220 ;
      RECT 81.160 35.060 83.160 35.220 ;
      RECT 84.180 35.060 86.180 35.220 ;
      RECT 87.200 35.060 89.200 35.220 ;
      RECT 90.220 35.060 92.220 35.220 ;
      RECT 93.240 35.060 95.240 35.220 ;
      RECT 96.260 35.060 98.260 35.220 ;
      RECT 99.280 35.060 101.280 35.220 ;
      RECT 102.300 35.060 104.300 35.220 ;
      RECT 105.320 35.060 107.320 35.220 ;
      RECT 108.340 35.060 110.340 35.220 ;
      RECT 111.360 35.060 113.360 35.220 ;
      RECT 114.380 35.060 116.380 35.220 ;
      RECT 117.400 35.060 119.400 35.220 ;
      RECT 120.420 35.060 122.420 35.220 ;
      RECT 122.810 35.060 125.440 35.220 ;
      RECT 6.510 35.220 6.810 40.990 ;
      RECT 9.530 35.220 9.830 40.390 ;
      RECT 12.550 35.220 12.850 40.990 ;
      RECT 15.570 35.220 15.870 38.590 ;
      RECT 18.590 35.220 18.890 40.990 ;
      RECT 21.610 35.220 21.910 40.390 ;
      RECT 24.630 35.220 24.930 40.990 ;
      RECT 27.650 35.220 27.950 39.790 ;
      RECT 30.670 35.220 30.970 40.990 ;
      RECT 33.690 35.220 33.990 40.390 ;
      RECT 36.710 35.220 37.010 40.990 ;
      RECT 39.730 35.220 40.030 39.190 ;
      RECT 42.750 35.220 43.050 40.990 ;
      RECT 45.770 35.220 46.070 40.390 ;
      RECT 48.790 35.220 49.090 40.990 ;
      RECT 51.810 35.220 52.110 39.790 ;
      RECT 54.830 35.220 55.130 40.990 ;
      RECT 57.850 35.220 58.150 40.390 ;
      RECT 60.870 35.220 61.170 40.990 ;
      RECT 63.890 35.220 64.190 37.390 ;
      RECT 66.910 35.220 67.210 40.990 ;
      RECT 69.930 35.220 70.230 40.390 ;
      RECT 72.950 35.220 73.250 40.990 ;
      RECT 75.970 35.220 76.270 39.790 ;
      RECT 78.990 35.220 79.290 40.990 ;
      RECT 82.010 35.220 82.310 40.390 ;
      RECT 85.030 35.220 85.330 40.990 ;
      RECT 88.050 35.220 88.350 39.190 ;
      RECT 91.070 35.220 91.370 40.990 ;
      RECT 94.090 35.220 94.390 40.390 ;
      RECT 97.110 35.220 97.410 40.990 ;
      RECT 100.130 35.220 100.430 39.790 ;
      RECT 103.150 35.220 103.450 40.990 ;
      RECT 106.170 35.220 106.470 40.390 ;
      RECT 109.190 35.220 109.490 40.990 ;
      RECT 112.210 35.220 112.510 38.590 ;
      RECT 115.230 35.220 115.530 40.990 ;
      RECT 118.250 35.220 118.550 40.390 ;
      RECT 121.270 35.220 121.570 40.990 ;
      RECT 1.850 41.630 126.740 42.230 ;
      RECT 2.010 42.230 2.270 48.320 ;
      RECT 2.640 42.230 4.640 43.100 ;
      RECT 5.660 42.230 7.660 43.100 ;
      RECT 8.680 42.230 10.680 43.100 ;
      RECT 11.700 42.230 13.700 43.100 ;
      RECT 14.720 42.230 16.720 43.100 ;
      RECT 17.740 42.230 19.740 43.100 ;
      RECT 20.760 42.230 22.760 43.100 ;
      RECT 23.780 42.230 25.780 43.100 ;
      RECT 26.800 42.230 28.800 43.100 ;
      RECT 29.820 42.230 31.820 43.100 ;
      RECT 32.840 42.230 34.840 43.100 ;
      RECT 35.860 42.230 37.860 43.100 ;
      RECT 38.880 42.230 40.880 43.100 ;
      RECT 41.900 42.230 43.900 43.100 ;
      RECT 44.920 42.230 46.920 43.100 ;
      RECT 47.940 42.230 49.940 43.100 ;
      RECT 50.960 42.230 52.960 43.100 ;
      RECT 53.980 42.230 55.980 43.100 ;
      RECT 57.000 42.230 59.000 43.100 ;
      RECT 60.020 42.230 62.020 43.100 ;
      RECT 63.040 42.230 65.040 43.100 ;
      RECT 66.060 42.230 68.060 43.100 ;
      RECT 69.080 42.230 71.080 43.100 ;
      RECT 72.100 42.230 74.100 43.100 ;
      RECT 75.120 42.230 77.120 43.100 ;
      RECT 78.140 42.230 80.140 43.100 ;
      RECT 81.160 42.230 83.160 43.100 ;
      RECT 84.180 42.230 86.180 43.100 ;
      RECT 87.200 42.230 89.200 43.100 ;
      RECT 90.220 42.230 92.220 43.100 ;
      RECT 93.240 42.230 95.240 43.100 ;
      RECT 96.260 42.230 98.260 43.100 ;
      RECT 99.280 42.230 101.280 43.100 ;
      RECT 102.300 42.230 104.300 43.100 ;
      RECT 105.320 42.230 107.320 43.100 ;
      RECT 108.340 42.230 110.340 43.100 ;
      RECT 111.360 42.230 113.360 43.100 ;
      RECT 114.380 42.230 116.380 43.100 ;
      RECT 117.400 42.230 119.400 43.100 ;
      RECT 120.420 42.230 122.420 43.100 ;
      RECT 122.810 42.230 123.070 48.320 ;
      RECT 123.440 42.230 125.440 43.100 ;
      RECT 5.030 47.310 5.290 49.450 ;
      RECT 8.050 47.310 8.310 49.450 ;
      RECT 11.070 47.310 11.330 49.450 ;
      RECT 14.090 47.310 14.350 49.450 ;
      RECT 17.110 47.310 17.370 49.450 ;
      RECT 20.130 47.310 20.390 49.450 ;
      RECT 23.150 47.310 23.410 49.450 ;
      RECT 26.170 47.310 26.430 49.450 ;
      RECT 29.190 47.310 29.450 49.450 ;
      RECT 32.210 47.310 32.470 49.450 ;
      RECT 35.230 47.310 35.490 49.450 ;
      RECT 38.250 47.310 38.510 49.450 ;
      RECT 41.270 47.310 41.530 49.450 ;
      RECT 44.290 47.310 44.550 49.450 ;
      RECT 47.310 47.310 47.570 49.450 ;
      RECT 50.330 47.310 50.590 49.450 ;
      RECT 53.350 47.310 53.610 49.450 ;
      RECT 56.370 47.310 56.630 49.450 ;
      RECT 59.390 47.310 59.650 49.450 ;
      RECT 62.410 47.310 62.670 49.450 ;
      RECT 65.430 47.310 65.690 49.450 ;
      RECT 68.450 47.310 68.710 49.450 ;
      RECT 71.470 47.310 71.730 49.450 ;
      RECT 74.490 47.310 74.750 49.450 ;
      RECT 77.510 47.310 77.770 49.450 ;
      RECT 80.530 47.310 80.790 49.450 ;
      RECT 83.550 47.310 83.810 49.450 ;
      RECT 86.570 47.310 86.830 49.450 ;
      RECT 89.590 47.310 89.850 49.450 ;
      RECT 92.610 47.310 92.870 49.450 ;
      RECT 95.630 47.310 95.890 49.450 ;
      RECT 98.650 47.310 98.910 49.450 ;
      RECT 101.670 47.310 101.930 49.450 ;
      RECT 104.690 47.310 104.950 49.450 ;
      RECT 107.710 47.310 107.970 49.450 ;
      RECT 110.730 47.310 110.990 49.450 ;
      RECT 113.750 47.310 114.010 49.450 ;
      RECT 116.770 47.310 117.030 49.450 ;
      RECT 119.790 47.310 120.050 49.450 ;
      RECT 2.010 48.320 4.640 48.480 ;
      RECT 5.660 48.320 7.660 48.480 ;
      RECT 8.680 48.320 10.680 48.480 ;
      RECT 11.700 48.320 13.700 48.480 ;
      RECT 14.720 48.320 16.720 48.480 ;
      RECT 17.740 48.320 19.740 48.480 ;
      RECT 20.760 48.320 22.760 48.480 ;
      RECT 23.780 48.320 25.780 48.480 ;
      RECT 26.800 48.320 28.800 48.480 ;
      RECT 29.820 48.320 31.820 48.480 ;
      RECT 32.840 48.320 34.840 48.480 ;
      RECT 35.860 48.320 37.860 48.480 ;
      RECT 38.880 48.320 40.880 48.480 ;
      RECT 41.900 48.320 43.900 48.480 ;
      RECT 44.920 48.320 46.920 48.480 ;
      RECT 47.940 48.320 49.940 48.480 ;
      RECT 50.960 48.320 52.960 48.480 ;
      RECT 53.980 48.320 55.980 48.480 ;
      RECT 57.000 48.320 59.000 48.480 ;
      RECT 60.020 48.320 62.020 48.480 ;
      RECT 63.040 48.320 65.040 48.480 ;
      RECT 66.060 48.320 68.060 48.480 ;
      RECT 69.080 48.320 71.080 48.480 ;
      RECT 72.100 48.320 74.100 48.480 ;
      RECT 75.120 48.320 77.120 48.480 ;
      RECT 78.140 48.320 80.140 48.480 ;
      RECT 81.160 48.320 83.160 48.480 ;
      RECT 84.180 48.320 86.180 48.480 ;
      RECT 87.200 48.320 89.200 48.480 ;
      RECT 90.220 48.320 92.220 48.480 ;
      RECT 93.240 48.320 95.240 48.480 ;
      RECT 96.260 48.320 98.260 48.480 ;
      RECT 99.280 48.320 101.280 48.480 ;
      RECT 102.300 48.320 104.300 48.480 ;
      RECT 105.320 48.320 107.320 48.480 ;
      RECT 108.340 48.320 110.340 48.480 ;
      RECT 111.360 48.320 113.360 48.480 ;
      RECT 114.380 48.320 116.380 48.480 ;
      RECT 117.400 48.320 119.400 48.480 ;
      RECT 120.420 48.320 122.420 48.480 ;
      RECT 122.810 48.320 125.440 48.480 ;
      RECT 6.510 48.480 6.810 53.650 ;
      RECT 9.530 48.480 9.830 54.250 ;
      RECT 12.550 48.480 12.850 52.450 ;
      RECT 15.570 48.480 15.870 54.250 ;
      RECT 18.590 48.480 18.890 53.650 ;
      RECT 21.610 48.480 21.910 54.250 ;
      RECT 24.630 48.480 24.930 53.050 ;
      RECT 27.650 48.480 27.950 54.250 ;
      RECT 30.670 48.480 30.970 53.650 ;
      RECT 33.690 48.480 33.990 54.250 ;
      RECT 36.710 48.480 37.010 51.850 ;
      RECT 39.730 48.480 40.030 54.250 ;
      RECT 42.750 48.480 43.050 53.650 ;
      RECT 45.770 48.480 46.070 54.250 ;
      RECT 48.790 48.480 49.090 53.050 ;
      RECT 51.810 48.480 52.110 54.250 ;
      RECT 54.830 48.480 55.130 53.650 ;
      RECT 57.850 48.480 58.150 54.250 ;
      RECT 60.870 48.480 61.170 52.450 ;
      RECT 63.890 48.480 64.190 54.250 ;
      RECT 66.910 48.480 67.210 53.650 ;
      RECT 69.930 48.480 70.230 54.250 ;
      RECT 72.950 48.480 73.250 53.050 ;
      RECT 75.970 48.480 76.270 54.250 ;
      RECT 78.990 48.480 79.290 53.650 ;
      RECT 82.010 48.480 82.310 54.250 ;
      RECT 85.030 48.480 85.330 51.250 ;
      RECT 88.050 48.480 88.350 54.250 ;
      RECT 91.070 48.480 91.370 53.650 ;
      RECT 94.090 48.480 94.390 54.250 ;
      RECT 97.110 48.480 97.410 53.050 ;
      RECT 100.130 48.480 100.430 54.250 ;
      RECT 103.150 48.480 103.450 53.650 ;
      RECT 106.170 48.480 106.470 54.250 ;
      RECT 109.190 48.480 109.490 52.450 ;
      RECT 112.210 48.480 112.510 54.250 ;
      RECT 115.230 48.480 115.530 53.650 ;
      RECT 118.250 48.480 118.550 54.250 ;
      RECT 121.270 48.480 121.570 53.050 ;
      RECT 1.850 54.890 126.740 55.490 ;
      RECT 2.010 55.490 2.270 61.580 ;
      RECT 2.640 55.490 4.640 56.360 ;
      RECT 5.660 55.490 7.660 56.360 ;
      RECT 8.680 55.490 10.680 56.360 ;
      RECT 11.700 55.490 13.700 56.360 ;
      RECT 14.720 55.490 16.720 56.360 ;
      RECT 17.740 55.490 19.740 56.360 ;
      RECT 20.760 55.490 22.760 56.360 ;
      RECT 23.780 55.490 25.780 56.360 ;
      RECT 26.800 55.490 28.800 56.360 ;
      RECT 29.820 55.490 31.820 56.360 ;
      RECT 32.840 55.490 34.840 56.360 ;
      RECT 35.860 55.490 37.860 56.360 ;
      RECT 38.880 55.490 40.880 56.360 ;
      RECT 41.900 55.490 43.900 56.360 ;
      RECT 44.920 55.490 46.920 56.360 ;
      RECT 47.940 55.490 49.940 56.360 ;
      RECT 50.960 55.490 52.960 56.360 ;
      RECT 53.980 55.490 55.980 56.360 ;
      RECT 57.000 55.490 59.000 56.360 ;
      RECT 60.020 55.490 62.020 56.360 ;
      RECT 63.040 55.490 65.040 56.360 ;
      RECT 66.060 55.490 68.060 56.360 ;
      RECT 69.080 55.490 71.080 56.360 ;
      RECT 72.100 55.490 74.100 56.360 ;
      RECT 75.120 55.490 77.120 56.360 ;
      RECT 78.140 55.490 80.140 56.360 ;
      RECT 81.160 55.490 83.160 56.360 ;
      RECT 84.180 55.490 86.180 56.360 ;
      RECT 87.200 55.490 89.200 56.360 ;
      RECT 90.220 55.490 92.220 56.360 ;
      RECT 93.240 55.490 95.240 56.360 ;
      RECT 96.260 55.490 98.260 56.360 ;
      RECT 99.280 55.490 101.280 56.360 ;
      RECT 102.300 55.490 104.300 56.360 ;
      RECT 105.320 55.490 107.320 56.360 ;
      RECT 108.340 55.490 110.340 56.360 ;
      RECT 111.360 55.490 113.360 56.360 ;
      RECT 114.380 55.490 116.380 56.360 ;
      RECT 116.770 55.490 117.030 61.580 ;
      RECT 117.400 55.490 119.400 56.360 ;
      RECT 119.790 55.490 120.050 61.580 ;
      RECT 120.420 55.490 122.420 56.360 ;
      RECT 122.810 55.490 123.070 61.580 ;
      RECT 123.440 55.490 125.440 56.360 ;
      RECT 5.030 60.570 5.290 62.710 ;
      RECT 8.050 60.570 8.310 62.710 ;
      RECT 11.070 60.570 11.330 62.710 ;
      RECT 14.090 60.570 14.350 62.710 ;
      RECT 17.110 60.570 17.370 62.710 ;
      RECT 20.130 60.570 20.390 62.710 ;
      RECT 23.150 60.570 23.410 62.710 ;
      RECT 26.170 60.570 26.430 62.710 ;
      RECT 29.190 60.570 29.450 62.710 ;
      RECT 32.210 60.570 32.470 62.710 ;
      RECT 35.230 60.570 35.490 62.710 ;
      RECT 38.250 60.570 38.510 62.710 ;
      RECT 41.270 60.570 41.530 62.710 ;
      RECT 44.290 60.570 44.550 62.710 ;
      RECT 47.310 60.570 47.570 62.710 ;
      RECT 50.330 60.570 50.590 62.710 ;
      RECT 53.350 60.570 53.610 62.710 ;
      RECT 56.370 60.570 56.630 62.710 ;
      RECT 59.390 60.570 59.650 62.710 ;
      RECT 62.410 60.570 62.670 62.710 ;
      RECT 65.430 60.570 65.690 62.710 ;
      RECT 68.450 60.570 68.710 62.710 ;
      RECT 71.470 60.570 71.730 62.710 ;
      RECT 74.490 60.570 74.750 62.710 ;
      RECT 77.510 60.570 77.770 62.710 ;
      RECT 80.530 60.570 80.790 62.710 ;
      RECT 83.550 60.570 83.810 62.710 ;
      RECT 86.570 60.570 86.830 62.710 ;
      RECT 89.590 60.570 89.850 62.710 ;
      RECT 92.610 60.570 92.870 62.710 ;
      RECT 95.630 60.570 95.890 62.710 ;
      RECT 98.650 60.570 98.910 62.710 ;
      RECT 101.670 60.570 101.930 62.710 ;
      RECT 104.690 60.570 104.950 62.710 ;
      RECT 107.710 60.570 107.970 62.710 ;
      RECT 110.730 60.570 110.990 62.710 ;
      RECT 113.750 60.570 114.010 62.710 ;
      RECT 2.010 61.580 4.640 61.740 ;
      RECT 5.660 61.580 7.660 61.740 ;
      RECT 8.680 61.580 10.680 61.740 ;
      RECT 11.700 61.580 13.700 61.740 ;
      RECT 14.720 61.580 16.720 61.740 ;
      RECT 17.740 61.580 19.740 61.740 ;
      RECT 20.760 61.580 22.760 61.740 ;
      RECT 23.780 61.580 25.780 61.740 ;
      RECT 26.800 61.580 28.800 61.740 ;
      RECT 29.820 61.580 31.820 61.740 ;
      RECT 32.840 61.580 34.840 61.740 ;
      RECT 35.860 61.580 37.860 61.740 ;
      RECT 38.880 61.580 40.880 61.740 ;
      RECT 41.900 61.580 43.900 61.740 ;
      RECT 44.920 61.580 46.920 61.740 ;
      RECT 47.940 61.580 49.940 61.740 ;
      RECT 50.960 61.580 52.960 61.740 ;
      RECT 53.980 61.580 55.980 61.740 ;
      RECT 57.000 61.580 59.000 61.740 ;
      RECT 60.020 61.580 62.020 61.740 ;
      RECT 63.040 61.580 65.040 61.740 ;
      RECT 66.060 61.580 68.060 61.740 ;
      RECT 69.080 61.580 71.080 61.740 ;
      RECT 72.100 61.580 74.100 61.740 ;
      RECT 75.120 61.580 77.120 61.740 ;
      RECT 78.140 61.580 80.140 61.740 ;
      RECT 81.160 61.580 83.160 61.740 ;
      RECT 84.180 61.580 86.180 61.740 ;
      RECT 87.200 61.580 89.200 61.740 ;
      RECT 90.220 61.580 92.220 61.740 ;
      RECT 93.240 61.580 95.240 61.740 ;
      RECT 96.260 61.580 98.260 61.740 ;
      RECT 99.280 61.580 101.280 61.740 ;
      RECT 102.300 61.580 104.300 61.740 ;
      RECT 105.320 61.580 107.320 61.740 ;
      RECT 108.340 61.580 110.340 61.740 ;
      RECT 111.360 61.580 113.360 61.740 ;
      RECT 114.380 61.580 116.380 61.740 ;
      RECT 116.770 61.580 119.400 61.740 ;
      RECT 119.790 61.580 122.420 61.740 ;
      RECT 122.810 61.580 125.440 61.740 ;
      RECT 6.510 61.740 6.810 67.510 ;
      RECT 9.530 61.740 9.830 66.310 ;
      RECT 12.550 61.740 12.850 67.510 ;
      RECT 15.570 61.740 15.870 66.910 ;
      RECT 18.590 61.740 18.890 67.510 ;
      RECT 21.610 61.740 21.910 63.310 ;
      RECT 24.630 61.740 24.930 63.310 ;
      RECT 27.650 61.740 27.950 63.310 ;
      RECT 30.670 61.740 30.970 63.310 ;
      RECT 33.690 61.740 33.990 63.310 ;
      RECT 36.710 61.740 37.010 63.310 ;
      RECT 39.730 61.740 40.030 63.310 ;
      RECT 42.750 61.740 43.050 63.310 ;
      RECT 45.770 61.740 46.070 63.310 ;
      RECT 48.790 61.740 49.090 63.310 ;
      RECT 51.810 61.740 52.110 63.310 ;
      RECT 54.830 61.740 55.130 63.310 ;
      RECT 57.850 61.740 58.150 63.310 ;
      RECT 60.870 61.740 61.170 63.310 ;
      RECT 63.890 61.740 64.190 63.310 ;
      RECT 66.910 61.740 67.210 63.310 ;
      RECT 69.930 61.740 70.230 63.310 ;
      RECT 72.950 61.740 73.250 63.310 ;
      RECT 75.970 61.740 76.270 63.310 ;
      RECT 78.990 61.740 79.290 63.310 ;
      RECT 82.010 61.740 82.310 63.310 ;
      RECT 85.030 61.740 85.330 63.310 ;
      RECT 88.050 61.740 88.350 63.310 ;
      RECT 91.070 61.740 91.370 63.310 ;
      RECT 94.090 61.740 94.390 63.310 ;
      RECT 97.110 61.740 97.410 63.310 ;
      RECT 100.130 61.740 100.430 63.310 ;
      RECT 103.150 61.740 103.450 63.310 ;
      RECT 106.170 61.740 106.470 63.310 ;
      RECT 109.190 61.740 109.490 63.310 ;
      RECT 112.210 61.740 112.510 63.310 ;
      RECT 115.230 61.740 115.530 63.310 ;
      RECT 0.030 68.310 134.720 69.190 ;
    LAYER Metal2 ;
      RECT 126.390 0.270 126.790 0.670 ;
      RECT 126.390 1.950 126.790 2.350 ;
      RECT 2.010 9.370 133.040 9.670 ;
      RECT 2.010 9.970 133.040 10.270 ;
      RECT 2.010 10.570 133.040 10.870 ;
      RECT 2.010 11.170 133.040 11.470 ;
      RECT 2.010 11.770 133.040 12.070 ;
      RECT 2.010 12.370 133.040 12.670 ;
      RECT 2.010 12.970 133.040 13.270 ;
      RECT 2.010 13.570 133.040 13.870 ;
      RECT 2.010 14.170 133.040 14.470 ;
      RECT 126.390 15.210 126.790 15.610 ;
      RECT 2.010 22.630 133.040 22.930 ;
      RECT 2.010 23.230 133.040 23.530 ;
      RECT 2.010 23.830 133.040 24.130 ;
      RECT 2.010 24.430 133.040 24.730 ;
      RECT 2.010 25.030 133.040 25.330 ;
      RECT 2.010 25.630 133.040 25.930 ;
      RECT 2.010 26.230 133.040 26.530 ;
      RECT 2.010 26.830 133.040 27.130 ;
      RECT 2.010 27.430 133.040 27.730 ;
      RECT 126.390 28.470 126.790 28.870 ;
      RECT 2.010 35.890 133.040 36.190 ;
      RECT 2.010 36.490 133.040 36.790 ;
      RECT 2.010 37.090 133.040 37.390 ;
      RECT 2.010 37.690 133.040 37.990 ;
      RECT 2.010 38.290 133.040 38.590 ;
      RECT 2.010 38.890 133.040 39.190 ;
      RECT 2.010 39.490 133.040 39.790 ;
      RECT 2.010 40.090 133.040 40.390 ;
      RECT 2.010 40.690 133.040 40.990 ;
      RECT 126.390 41.730 126.790 42.130 ;
      RECT 2.010 49.150 133.040 49.450 ;
      RECT 2.010 49.750 133.040 50.050 ;
      RECT 2.010 50.350 133.040 50.650 ;
      RECT 2.010 50.950 133.040 51.250 ;
      RECT 2.010 51.550 133.040 51.850 ;
      RECT 2.010 52.150 133.040 52.450 ;
      RECT 2.010 52.750 133.040 53.050 ;
      RECT 2.010 53.350 133.040 53.650 ;
      RECT 2.010 53.950 133.040 54.250 ;
      RECT 126.390 54.990 126.790 55.390 ;
      RECT 2.010 62.410 133.040 62.710 ;
      RECT 2.010 63.010 133.040 63.310 ;
      RECT 2.010 63.610 133.040 63.910 ;
      RECT 2.010 64.210 133.040 64.510 ;
      RECT 2.010 64.810 133.040 65.110 ;
      RECT 2.010 65.410 133.040 65.710 ;
      RECT 2.010 66.010 133.040 66.310 ;
      RECT 2.010 66.610 133.040 66.910 ;
      RECT 2.010 67.210 133.040 67.510 ;
  END
END mirror_n7_r5

END LIBRARY
