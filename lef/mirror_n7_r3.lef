VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO mirror_n7_r3
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mirror_n7_r3 0 0 ;
  SIZE 176.370 BY 57.700 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 168.060 0.270 168.360 55.990 ;
    END
  END VSS
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 168.760 1.710 169.060 55.990 ;
    END
  END G
  PIN REF
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 169.460 1.710 169.760 55.990 ;
    END
  END REF
  PIN D0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 170.160 1.710 170.460 55.990 ;
    END
  END D0
  PIN D1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 170.860 1.710 171.160 55.990 ;
    END
  END D1
  PIN D2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 171.560 1.710 171.860 55.990 ;
    END
  END D2
  PIN D3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 172.260 1.710 172.560 55.990 ;
    END
  END D3
  PIN D4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 172.960 1.710 173.260 55.990 ;
    END
  END D4
  PIN D5
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 173.660 1.710 173.960 55.990 ;
    END
  END D5
  PIN D6
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 174.360 1.710 174.660 55.990 ;
    END
  END D6
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.030 176.340 0.910 ;
      RECT 0.030 0.910 0.910 56.790 ;
      RECT 175.460 0.910 176.340 56.790 ;
      RECT 1.835 1.850 168.360 2.450 ;
      RECT 2.010 2.450 2.270 13.540 ;
      RECT 2.640 2.450 5.140 3.320 ;
      RECT 6.160 2.450 8.660 3.320 ;
      RECT 9.680 2.450 12.180 3.320 ;
      RECT 13.200 2.450 15.700 3.320 ;
      RECT 16.720 2.450 19.220 3.320 ;
      RECT 20.240 2.450 22.740 3.320 ;
      RECT 23.760 2.450 26.260 3.320 ;
      RECT 27.280 2.450 29.780 3.320 ;
      RECT 30.800 2.450 33.300 3.320 ;
      RECT 34.320 2.450 36.820 3.320 ;
      RECT 37.840 2.450 40.340 3.320 ;
      RECT 41.360 2.450 43.860 3.320 ;
      RECT 44.880 2.450 47.380 3.320 ;
      RECT 48.400 2.450 50.900 3.320 ;
      RECT 51.920 2.450 54.420 3.320 ;
      RECT 55.440 2.450 57.940 3.320 ;
      RECT 58.960 2.450 61.460 3.320 ;
      RECT 62.480 2.450 64.980 3.320 ;
      RECT 66.000 2.450 68.500 3.320 ;
      RECT 69.520 2.450 72.020 3.320 ;
      RECT 73.040 2.450 75.540 3.320 ;
      RECT 76.560 2.450 79.060 3.320 ;
      RECT 80.080 2.450 82.580 3.320 ;
      RECT 83.600 2.450 86.100 3.320 ;
      RECT 87.120 2.450 89.620 3.320 ;
      RECT 90.640 2.450 93.140 3.320 ;
      RECT 94.160 2.450 96.660 3.320 ;
      RECT 97.680 2.450 100.180 3.320 ;
      RECT 101.200 2.450 103.700 3.320 ;
      RECT 104.720 2.450 107.220 3.320 ;
      RECT 108.240 2.450 110.740 3.320 ;
      RECT 111.760 2.450 114.260 3.320 ;
      RECT 115.280 2.450 117.780 3.320 ;
      RECT 118.800 2.450 121.300 3.320 ;
      RECT 122.320 2.450 124.820 3.320 ;
      RECT 125.840 2.450 128.340 3.320 ;
      RECT 129.360 2.450 131.860 3.320 ;
      RECT 132.880 2.450 135.380 3.320 ;
      RECT 136.400 2.450 138.900 3.320 ;
      RECT 139.920 2.450 142.420 3.320 ;
      RECT 143.440 2.450 145.940 3.320 ;
      RECT 146.960 2.450 149.460 3.320 ;
      RECT 150.480 2.450 152.980 3.320 ;
      RECT 154.000 2.450 156.500 3.320 ;
      RECT 157.520 2.450 160.020 3.320 ;
      RECT 161.040 2.450 163.540 3.320 ;
      RECT 163.930 2.450 164.190 13.540 ;
      RECT 164.560 2.450 167.060 3.320 ;
      RECT 5.530 12.530 5.790 14.670 ;
      RECT 9.050 12.530 9.310 14.670 ;
      RECT 12.570 12.530 12.830 14.670 ;
      RECT 16.090 12.530 16.350 14.670 ;
      RECT 19.610 12.530 19.870 14.670 ;
      RECT 23.130 12.530 23.390 14.670 ;
      RECT 26.650 12.530 26.910 14.670 ;
      RECT 30.170 12.530 30.430 14.670 ;
      RECT 33.690 12.530 33.950 14.670 ;
      RECT 37.210 12.530 37.470 14.670 ;
      RECT 40.730 12.530 40.990 14.670 ;
      RECT 44.250 12.530 44.510 14.670 ;
      RECT 47.770 12.530 48.030 14.670 ;
      RECT 51.290 12.530 51.550 14.670 ;
      RECT 54.810 12.530 55.070 14.670 ;
      RECT 58.330 12.530 58.590 14.670 ;
      RECT 61.850 12.530 62.110 14.670 ;
      RECT 65.370 12.530 65.630 14.670 ;
      RECT 68.890 12.530 69.150 14.670 ;
      RECT 72.410 12.530 72.670 14.670 ;
      RECT 75.930 12.530 76.190 14.670 ;
      RECT 79.450 12.530 79.710 14.670 ;
      RECT 82.970 12.530 83.230 14.670 ;
      RECT 86.490 12.530 86.750 14.670 ;
      RECT 90.010 12.530 90.270 14.670 ;
      RECT 93.530 12.530 93.790 14.670 ;
      RECT 97.050 12.530 97.310 14.670 ;
      RECT 100.570 12.530 100.830 14.670 ;
      RECT 104.090 12.530 104.350 14.670 ;
      RECT 107.610 12.530 107.870 14.670 ;
      RECT 111.130 12.530 111.390 14.670 ;
      RECT 114.650 12.530 114.910 14.670 ;
      RECT 118.170 12.530 118.430 14.670 ;
      RECT 121.690 12.530 121.950 14.670 ;
      RECT 125.210 12.530 125.470 14.670 ;
      RECT 128.730 12.530 128.990 14.670 ;
      RECT 132.250 12.530 132.510 14.670 ;
      RECT 135.770 12.530 136.030 14.670 ;
      RECT 139.290 12.530 139.550 14.670 ;
      RECT 142.810 12.530 143.070 14.670 ;
      RECT 146.330 12.530 146.590 14.670 ;
      RECT 149.850 12.530 150.110 14.670 ;
      RECT 153.370 12.530 153.630 14.670 ;
      RECT 156.890 12.530 157.150 14.670 ;
      RECT 160.410 12.530 160.670 14.670 ;
      RECT 2.010 13.540 5.140 13.700 ;
      RECT 6.160 13.540 8.660 13.700 ;
      RECT 9.680 13.540 12.180 13.700 ;
      RECT 13.200 13.540 15.700 13.700 ;
      RECT 16.720 13.540 19.220 13.700 ;
      RECT 20.240 13.540 22.740 13.700 ;
      RECT 23.760 13.540 26.260 13.700 ;
      RECT 27.280 13.540 29.780 13.700 ;
      RECT 30.800 13.540 33.300 13.700 ;
      RECT 34.320 13.540 36.820 13.700 ;
      RECT 37.840 13.540 40.340 13.700 ;
      RECT 41.360 13.540 43.860 13.700 ;
      RECT 44.880 13.540 47.380 13.700 ;
      RECT 48.400 13.540 50.900 13.700 ;
      RECT 51.920 13.540 54.420 13.700 ;
      RECT 55.440 13.540 57.940 13.700 ;
      RECT 58.960 13.540 61.460 13.700 ;
      RECT 62.480 13.540 64.980 13.700 ;
      RECT 66.000 13.540 68.500 13.700 ;
      RECT 69.520 13.540 72.020 13.700 ;
      RECT 73.040 13.540 75.540 13.700 ;
      RECT 76.560 13.540 79.060 13.700 ;
      RECT 80.080 13.540 82.580 13.700 ;
      RECT 83.600 13.540 86.100 13.700 ;
      RECT 87.120 13.540 89.620 13.700 ;
      RECT 90.640 13.540 93.140 13.700 ;
      RECT 94.160 13.540 96.660 13.700 ;
      RECT 97.680 13.540 100.180 13.700 ;
      RECT 101.200 13.540 103.700 13.700 ;
      RECT 104.720 13.540 107.220 13.700 ;
      RECT 108.240 13.540 110.740 13.700 ;
      RECT 111.760 13.540 114.260 13.700 ;
      RECT 115.280 13.540 117.780 13.700 ;
      RECT 118.800 13.540 121.300 13.700 ;
      RECT 122.320 13.540 124.820 13.700 ;
      RECT 125.840 13.540 128.340 13.700 ;
      RECT 129.360 13.540 131.860 13.700 ;
      RECT 132.880 13.540 135.380 13.700 ;
      RECT 136.400 13.540 138.900 13.700 ;
      RECT 139.920 13.540 142.420 13.700 ;
      RECT 143.440 13.540 145.940 13.700 ;
      RECT 146.960 13.540 149.460 13.700 ;
      RECT 150.480 13.540 152.980 13.700 ;
      RECT 154.000 13.540 156.500 13.700 ;
      RECT 157.520 13.540 160.020 13.700 ;
      RECT 161.040 13.540 163.540 13.700 ;
      RECT 163.930 13.540 167.060 13.700 ;
      RECT 7.260 13.700 7.560 15.270 ;
      RECT 10.780 13.700 11.080 15.270 ;
      RECT 14.300 13.700 14.600 15.270 ;
      RECT 17.820 13.700 18.120 15.270 ;
      RECT 21.340 13.700 21.640 19.470 ;
      RECT 24.860 13.700 25.160 18.870 ;
      RECT 28.380 13.700 28.680 19.470 ;
      RECT 31.900 13.700 32.200 18.270 ;
      RECT 35.420 13.700 35.720 19.470 ;
      RECT 38.940 13.700 39.240 18.870 ;
      RECT 42.460 13.700 42.760 19.470 ;
      RECT 45.980 13.700 46.280 17.670 ;
      RECT 49.500 13.700 49.800 19.470 ;
      RECT 53.020 13.700 53.320 18.870 ;
      RECT 56.540 13.700 56.840 19.470 ;
      RECT 60.060 13.700 60.360 18.270 ;
      RECT 63.580 13.700 63.880 19.470 ;
      RECT 67.100 13.700 67.400 18.870 ;
      RECT 70.620 13.700 70.920 19.470 ;
      RECT 74.140 13.700 74.440 17.070 ;
      RECT 77.660 13.700 77.960 19.470 ;
      RECT 81.180 13.700 81.480 18.870 ;
      RECT 84.700 13.700 85.000 19.470 ;
      RECT 88.220 13.700 88.520 18.270 ;
      RECT 91.740 13.700 92.040 19.470 ;
      RECT 95.260 13.700 95.560 18.870 ;
      RECT 98.780 13.700 99.080 19.470 ;
      RECT 102.300 13.700 102.600 17.670 ;
      RECT 105.820 13.700 106.120 19.470 ;
      RECT 109.340 13.700 109.640 18.870 ;
      RECT 112.860 13.700 113.160 19.470 ;
      RECT 116.380 13.700 116.680 18.270 ;
      RECT 119.900 13.700 120.200 19.470 ;
      RECT 123.420 13.700 123.720 18.870 ;
      RECT 126.940 13.700 127.240 19.470 ;
      RECT 130.460 13.700 130.760 16.470 ;
      RECT 133.980 13.700 134.280 19.470 ;
      RECT 137.500 13.700 137.800 18.870 ;
      RECT 141.020 13.700 141.320 19.470 ;
      RECT 144.540 13.700 144.840 18.270 ;
      RECT 148.060 13.700 148.360 19.470 ;
      RECT 151.580 13.700 151.880 18.870 ;
      RECT 155.100 13.700 155.400 19.470 ;
      RECT 158.620 13.700 158.920 17.670 ;
      RECT 162.140 13.700 162.440 19.470 ;
      RECT 1.835 20.110 168.360 20.710 ;
      RECT 2.010 20.710 2.270 31.800 ;
      RECT 2.640 20.710 5.140 21.580 ;
      RECT 6.160 20.710 8.660 21.580 ;
      RECT 9.680 20.710 12.180 21.580 ;
      RECT 13.200 20.710 15.700 21.580 ;
      RECT 16.720 20.710 19.220 21.580 ;
      RECT 20.240 20.710 22.740 21.580 ;
      RECT 23.760 20.710 26.260 21.580 ;
      RECT 27.280 20.710 29.780 21.580 ;
      RECT 30.800 20.710 33.300 21.580 ;
      RECT 34.320 20.710 36.820 21.580 ;
      RECT 37.840 20.710 40.340 21.580 ;
      RECT 41.360 20.710 43.860 21.580 ;
      RECT 44.880 20.710 47.380 21.580 ;
      RECT 48.400 20.710 50.900 21.580 ;
      RECT 51.920 20.710 54.420 21.580 ;
      RECT 55.440 20.710 57.940 21.580 ;
      RECT 58.960 20.710 61.460 21.580 ;
      RECT 62.480 20.710 64.980 21.580 ;
      RECT 66.000 20.710 68.500 21.580 ;
      RECT 69.520 20.710 72.020 21.580 ;
      RECT 73.040 20.710 75.540 21.580 ;
      RECT 76.560 20.710 79.060 21.580 ;
      RECT 80.080 20.710 82.580 21.580 ;
      RECT 83.600 20.710 86.100 21.580 ;
      RECT 87.120 20.710 89.620 21.580 ;
      RECT 90.640 20.710 93.140 21.580 ;
      RECT 94.160 20.710 96.660 21.580 ;
      RECT 97.680 20.710 100.180 21.580 ;
      RECT 101.200 20.710 103.700 21.580 ;
      RECT 104.720 20.710 107.220 21.580 ;
      RECT 108.240 20.710 110.740 21.580 ;
      RECT 111.760 20.710 114.260 21.580 ;
      RECT 115.280 20.710 117.780 21.580 ;
      RECT 118.800 20.710 121.300 21.580 ;
      RECT 122.320 20.710 124.820 21.580 ;
      RECT 125.840 20.710 128.340 21.580 ;
      RECT 129.360 20.710 131.860 21.580 ;
      RECT 132.880 20.710 135.380 21.580 ;
      RECT 136.400 20.710 138.900 21.580 ;
      RECT 139.920 20.710 142.420 21.580 ;
      RECT 143.440 20.710 145.940 21.580 ;
      RECT 146.960 20.710 149.460 21.580 ;
      RECT 150.480 20.710 152.980 21.580 ;
      RECT 154.000 20.710 156.500 21.580 ;
      RECT 157.520 20.710 160.020 21.580 ;
      RECT 161.040 20.710 163.540 21.580 ;
      RECT 163.930 20.710 164.190 31.800 ;
      RECT 164.560 20.710 167.060 21.580 ;
      RECT 5.530 30.790 5.790 32.930 ;
      RECT 9.050 30.790 9.310 32.930 ;
      RECT 12.570 30.790 12.830 32.930 ;
      RECT 16.090 30.790 16.350 32.930 ;
      RECT 19.610 30.790 19.870 32.930 ;
      RECT 23.130 30.790 23.390 32.930 ;
      RECT 26.650 30.790 26.910 32.930 ;
      RECT 30.170 30.790 30.430 32.930 ;
      RECT 33.690 30.790 33.950 32.930 ;
      RECT 37.210 30.790 37.470 32.930 ;
      RECT 40.730 30.790 40.990 32.930 ;
      RECT 44.250 30.790 44.510 32.930 ;
      RECT 47.770 30.790 48.030 32.930 ;
      RECT 51.290 30.790 51.550 32.930 ;
      RECT 54.810 30.790 55.070 32.930 ;
      RECT 58.330 30.790 58.590 32.930 ;
      RECT 61.850 30.790 62.110 32.930 ;
      RECT 65.370 30.790 65.630 32.930 ;
      RECT 68.890 30.790 69.150 32.930 ;
      RECT 72.410 30.790 72.670 32.930 ;
      RECT 75.930 30.790 76.190 32.930 ;
      RECT 79.450 30.790 79.710 32.930 ;
      RECT 82.970 30.790 83.230 32.930 ;
      RECT 86.490 30.790 86.750 32.930 ;
      RECT 90.010 30.790 90.270 32.930 ;
      RECT 93.530 30.790 93.790 32.930 ;
      RECT 97.050 30.790 97.310 32.930 ;
      RECT 100.570 30.790 100.830 32.930 ;
      RECT 104.090 30.790 104.350 32.930 ;
      RECT 107.610 30.790 107.870 32.930 ;
      RECT 111.130 30.790 111.390 32.930 ;
      RECT 114.650 30.790 114.910 32.930 ;
      RECT 118.170 30.790 118.430 32.930 ;
      RECT 121.690 30.790 121.950 32.930 ;
      RECT 125.210 30.790 125.470 32.930 ;
      RECT 128.730 30.790 128.990 32.930 ;
      RECT 132.250 30.790 132.510 32.930 ;
      RECT 135.770 30.790 136.030 32.930 ;
      RECT 139.290 30.790 139.550 32.930 ;
      RECT 142.810 30.790 143.070 32.930 ;
      RECT 146.330 30.790 146.590 32.930 ;
      RECT 149.850 30.790 150.110 32.930 ;
      RECT 153.370 30.790 153.630 32.930 ;
      RECT 156.890 30.790 157.150 32.930 ;
      RECT 160.410 30.790 160.670 32.930 ;
      RECT 2.010 31.800 5.140 31.960 ;
      RECT 6.160 31.800 8.660 31.960 ;
      RECT 9.680 31.800 12.180 31.960 ;
      RECT 13.200 31.800 15.700 31.960 ;
      RECT 16.720 31.800 19.220 31.960 ;
      RECT 20.240 31.800 22.740 31.960 ;
      RECT 23.760 31.800 26.260 31.960 ;
      RECT 27.280 31.800 29.780 31.960 ;
      RECT 30.800 31.800 33.300 31.960 ;
      RECT 34.320 31.800 36.820 31.960 ;
      RECT 37.840 31.800 40.340 31.960 ;
      RECT 41.360 31.800 43.860 31.960 ;
      RECT 44.880 31.800 47.380 31.960 ;
      RECT 48.400 31.800 50.900 31.960 ;
      RECT 51.920 31.800 54.420 31.960 ;
      RECT 55.440 31.800 57.940 31.960 ;
      RECT 58.960 31.800 61.460 31.960 ;
      RECT 62.480 31.800 64.980 31.960 ;
      RECT 66.000 31.800 68.500 31.960 ;
      RECT 69.520 31.800 72.020 31.960 ;
      RECT 73.040 31.800 75.540 31.960 ;
      RECT 76.560 31.800 79.060 31.960 ;
      RECT 80.080 31.800 82.580 31.960 ;
      RECT 83.600 31.800 86.100 31.960 ;
      RECT 87.120 31.800 89.620 31.960 ;
      RECT 90.640 31.800 93.140 31.960 ;
      RECT 94.160 31.800 96.660 31.960 ;
      RECT 97.680 31.800 100.180 31.960 ;
      RECT 101.200 31.800 103.700 31.960 ;
      RECT 104.720 31.800 107.220 31.960 ;
      RECT 108.240 31.800 110.740 31.960 ;
      RECT 111.760 31.800 114.260 31.960 ;
      RECT 115.280 31.800 117.780 31.960 ;
      RECT 118.800 31.800 121.300 31.960 ;
      RECT 122.320 31.800 124.820 31.960 ;
      RECT 125.840 31.800 128.340 31.960 ;
      RECT 129.360 31.800 131.860 31.960 ;
      RECT 132.880 31.800 135.380 31.960 ;
      RECT 136.400 31.800 138.900 31.960 ;
      RECT 139.920 31.800 142.420 31.960 ;
      RECT 143.440 31.800 145.940 31.960 ;
      RECT 146.960 31.800 149.460 31.960 ;
      RECT 150.480 31.800 152.980 31.960 ;
      RECT 154.000 31.800 156.500 31.960 ;
      RECT 157.520 31.800 160.020 31.960 ;
      RECT 161.040 31.800 163.540 31.960 ;
      RECT 163.930 31.800 167.060 31.960 ;
      RECT 7.260 31.960 7.560 37.130 ;
      RECT 10.780 31.960 11.080 37.730 ;
      RECT 14.300 31.960 14.600 36.530 ;
      RECT 17.820 31.960 18.120 37.730 ;
      RECT 21.340 31.960 21.640 37.130 ;
      RECT 24.860 31.960 25.160 37.730 ;
      RECT 28.380 31.960 28.680 35.330 ;
      RECT 31.900 31.960 32.200 37.730 ;
      RECT 35.420 31.960 35.720 37.130 ;
      RECT 38.940 31.960 39.240 37.730 ;
      RECT 42.460 31.960 42.760 36.530 ;
      RECT 45.980 31.960 46.280 37.730 ;
      RECT 49.500 31.960 49.800 37.130 ;
      RECT 53.020 31.960 53.320 37.730 ;
      RECT 56.540 31.960 56.840 35.930 ;
      RECT 60.060 31.960 60.360 37.730 ;
      RECT 63.580 31.960 63.880 37.130 ;
      RECT 67.100 31.960 67.400 37.730 ;
      RECT 70.620 31.960 70.920 36.530 ;
      RECT 74.140 31.960 74.440 37.730 ;
      RECT 77.660 31.960 77.960 37.130 ;
      RECT 81.180 31.960 81.480 37.730 ;
      RECT 84.700 31.960 85.000 34.130 ;
      RECT 88.220 31.960 88.520 37.730 ;
      RECT 91.740 31.960 92.040 37.130 ;
      RECT 95.260 31.960 95.560 37.730 ;
      RECT 98.780 31.960 99.080 36.530 ;
      RECT 102.300 31.960 102.600 37.730 ;
      RECT 105.820 31.960 106.120 37.130 ;
      RECT 109.340 31.960 109.640 37.730 ;
      RECT 112.860 31.960 113.160 35.930 ;
      RECT 116.380 31.960 116.680 37.730 ;
      RECT 119.900 31.960 120.200 37.130 ;
      RECT 123.420 31.960 123.720 37.730 ;
      RECT 126.940 31.960 127.240 36.530 ;
      RECT 130.460 31.960 130.760 37.730 ;
      RECT 133.980 31.960 134.280 37.130 ;
      RECT 137.500 31.960 137.800 37.730 ;
      RECT 141.020 31.960 141.320 35.330 ;
      RECT 144.540 31.960 144.840 37.730 ;
      RECT 148.060 31.960 148.360 37.130 ;
      RECT 151.580 31.960 151.880 37.730 ;
      RECT 155.100 31.960 155.400 36.530 ;
      RECT 158.620 31.960 158.920 37.730 ;
      RECT 162.140 31.960 162.440 37.130 ;
      RECT 1.835 38.370 168.360 38.970 ;
      RECT 2.010 38.970 2.270 50.060 ;
      RECT 2.640 38.970 5.140 39.840 ;
      RECT 6.160 38.970 8.660 39.840 ;
      RECT 9.680 38.970 12.180 39.840 ;
      RECT 13.200 38.970 15.700 39.840 ;
      RECT 16.720 38.970 19.220 39.840 ;
      RECT 20.240 38.970 22.740 39.840 ;
      RECT 23.760 38.970 26.260 39.840 ;
      RECT 27.280 38.970 29.780 39.840 ;
      RECT 30.800 38.970 33.300 39.840 ;
      RECT 34.320 38.970 36.820 39.840 ;
      RECT 37.840 38.970 40.340 39.840 ;
      RECT 41.360 38.970 43.860 39.840 ;
      RECT 44.880 38.970 47.380 39.840 ;
      RECT 48.400 38.970 50.900 39.840 ;
      RECT 51.920 38.970 54.420 39.840 ;
      RECT 55.440 38.970 57.940 39.840 ;
      RECT 58.960 38.970 61.460 39.840 ;
      RECT 62.480 38.970 64.980 39.840 ;
      RECT 66.000 38.970 68.500 39.840 ;
      RECT 69.520 38.970 72.020 39.840 ;
      RECT 73.040 38.970 75.540 39.840 ;
      RECT 76.560 38.970 79.060 39.840 ;
      RECT 80.080 38.970 82.580 39.840 ;
      RECT 83.600 38.970 86.100 39.840 ;
      RECT 87.120 38.970 89.620 39.840 ;
      RECT 90.640 38.970 93.140 39.840 ;
      RECT 94.160 38.970 96.660 39.840 ;
      RECT 97.680 38.970 100.180 39.840 ;
      RECT 101.200 38.970 103.700 39.840 ;
      RECT 104.720 38.970 107.220 39.840 ;
      RECT 108.240 38.970 110.740 39.840 ;
      RECT 111.760 38.970 114.260 39.840 ;
      RECT 115.280 38.970 117.780 39.840 ;
      RECT 118.800 38.970 121.300 39.840 ;
      RECT 122.320 38.970 124.820 39.840 ;
      RECT 125.840 38.970 128.340 39.840 ;
      RECT 129.360 38.970 131.860 39.840 ;
      RECT 132.880 38.970 135.380 39.840 ;
      RECT 136.400 38.970 138.900 39.840 ;
      RECT 139.920 38.970 142.420 39.840 ;
      RECT 143.440 38.970 145.940 39.840 ;
      RECT 146.960 38.970 149.460 39.840 ;
      RECT 150.480 38.970 152.980 39.840 ;
      RECT 154.000 38.970 156.500 39.840 ;
      RECT 157.520 38.970 160.020 39.840 ;
      RECT 161.040 38.970 163.540 39.840 ;
      RECT 163.930 38.970 164.190 50.060 ;
      RECT 164.560 38.970 167.060 39.840 ;
      RECT 5.530 49.050 5.790 51.190 ;
      RECT 9.050 49.050 9.310 51.190 ;
      RECT 12.570 49.050 12.830 51.190 ;
      RECT 16.090 49.050 16.350 51.190 ;
      RECT 19.610 49.050 19.870 51.190 ;
      RECT 23.130 49.050 23.390 51.190 ;
      RECT 26.650 49.050 26.910 51.190 ;
      RECT 30.170 49.050 30.430 51.190 ;
      RECT 33.690 49.050 33.950 51.190 ;
      RECT 37.210 49.050 37.470 51.190 ;
      RECT 40.730 49.050 40.990 51.190 ;
      RECT 44.250 49.050 44.510 51.190 ;
      RECT 47.770 49.050 48.030 51.190 ;
      RECT 51.290 49.050 51.550 51.190 ;
      RECT 54.810 49.050 55.070 51.190 ;
      RECT 58.330 49.050 58.590 51.190 ;
      RECT 61.850 49.050 62.110 51.190 ;
      RECT 65.370 49.050 65.630 51.190 ;
      RECT 68.890 49.050 69.150 51.190 ;
      RECT 72.410 49.050 72.670 51.190 ;
      RECT 75.930 49.050 76.190 51.190 ;
      RECT 79.450 49.050 79.710 51.190 ;
      RECT 82.970 49.050 83.230 51.190 ;
      RECT 86.490 49.050 86.750 51.190 ;
      RECT 90.010 49.050 90.270 51.190 ;
      RECT 93.530 49.050 93.790 51.190 ;
      RECT 97.050 49.050 97.310 51.190 ;
      RECT 100.570 49.050 100.830 51.190 ;
      RECT 104.090 49.050 104.350 51.190 ;
      RECT 107.610 49.050 107.870 51.190 ;
      RECT 111.130 49.050 111.390 51.190 ;
      RECT 114.650 49.050 114.910 51.190 ;
      RECT 118.170 49.050 118.430 51.190 ;
      RECT 121.690 49.050 121.950 51.190 ;
      RECT 125.210 49.050 125.470 51.190 ;
      RECT 128.730 49.050 128.990 51.190 ;
      RECT 132.250 49.050 132.510 51.190 ;
      RECT 135.770 49.050 136.030 51.190 ;
      RECT 139.290 49.050 139.550 51.190 ;
      RECT 142.810 49.050 143.070 51.190 ;
      RECT 146.330 49.050 146.590 51.190 ;
      RECT 149.850 49.050 150.110 51.190 ;
      RECT 153.370 49.050 153.630 51.190 ;
      RECT 156.890 49.050 157.150 51.190 ;
      RECT 160.410 49.050 160.670 51.190 ;
      RECT 2.010 50.060 5.140 50.220 ;
      RECT 6.160 50.060 8.660 50.220 ;
      RECT 9.680 50.060 12.180 50.220 ;
      RECT 13.200 50.060 15.700 50.220 ;
      RECT 16.720 50.060 19.220 50.220 ;
      RECT 20.240 50.060 22.740 50.220 ;
      RECT 23.760 50.060 26.260 50.220 ;
      RECT 27.280 50.060 29.780 50.220 ;
      RECT 30.800 50.060 33.300 50.220 ;
      RECT 34.320 50.060 36.820 50.220 ;
      RECT 37.840 50.060 40.340 50.220 ;
      RECT 41.360 50.060 43.860 50.220 ;
      RECT 44.880 50.060 47.380 50.220 ;
      RECT 48.400 50.060 50.900 50.220 ;
      RECT 51.920 50.060 54.420 50.220 ;
      RECT 55.440 50.060 57.940 50.220 ;
      RECT 58.960 50.060 61.460 50.220 ;
      RECT 62.480 50.060 64.980 50.220 ;
      RECT 66.000 50.060 68.500 50.220 ;
      RECT 69.520 50.060 72.020 50.220 ;
      RECT 73.040 50.060 75.540 50.220 ;
      RECT 76.560 50.060 79.060 50.220 ;
      RECT 80.080 50.060 82.580 50.220 ;
      RECT 83.600 50.060 86.100 50.220 ;
      RECT 87.120 50.060 89.620 50.220 ;
      RECT 90.640 50.060 93.140 50.220 ;
      RECT 94.160 50.060 96.660 50.220 ;
      RECT 97.680 50.060 100.180 50.220 ;
      RECT 101.200 50.060 103.700 50.220 ;
      RECT 104.720 50.060 107.220 50.220 ;
      RECT 108.240 50.060 110.740 50.220 ;
      RECT 111.760 50.060 114.260 50.220 ;
      RECT 115.280 50.060 117.780 50.220 ;
      RECT 118.800 50.060 121.300 50.220 ;
      RECT 122.320 50.060 124.820 50.220 ;
      RECT 125.840 50.060 128.340 50.220 ;
      RECT 129.360 50.060 131.860 50.220 ;
      RECT 132.880 50.060 135.380 50.220 ;
      RECT 136.400 50.060 138.900 50.220 ;
      RECT 139.920 50.060 142.420 50.220 ;
      RECT 143.440 50.060 145.940 50.220 ;
      RECT 146.960 50.060 149.460 50.220 ;
      RECT 150.480 50.060 152.980 50.220 ;
      RECT 154.000 50.060 156.500 50.220 ;
      RECT 157.520 50.060 160.020 50.220 ;
      RECT 161.040 50.060 163.540 50.220 ;
      RECT 163.930 50.060 167.060 50.220 ;
      RECT 7.260 50.220 7.560 55.990 ;
      RECT 10.780 50.220 11.080 54.190 ;
      RECT 14.300 50.220 14.600 55.990 ;
      RECT 17.820 50.220 18.120 55.390 ;
      RECT 21.340 50.220 21.640 55.990 ;
      RECT 24.860 50.220 25.160 54.790 ;
      RECT 28.380 50.220 28.680 55.990 ;
      RECT 31.900 50.220 32.200 55.390 ;
      RECT 35.420 50.220 35.720 55.990 ;
      RECT 38.940 50.220 39.240 52.990 ;
      RECT 42.460 50.220 42.760 55.990 ;
      RECT 45.980 50.220 46.280 55.390 ;
      RECT 49.500 50.220 49.800 55.990 ;
      RECT 53.020 50.220 53.320 54.790 ;
      RECT 56.540 50.220 56.840 55.990 ;
      RECT 60.060 50.220 60.360 55.390 ;
      RECT 63.580 50.220 63.880 55.990 ;
      RECT 67.100 50.220 67.400 54.190 ;
      RECT 70.620 50.220 70.920 55.990 ;
      RECT 74.140 50.220 74.440 55.390 ;
      RECT 77.660 50.220 77.960 55.990 ;
      RECT 81.180 50.220 81.480 54.790 ;
      RECT 84.700 50.220 85.000 55.990 ;
      RECT 88.220 50.220 88.520 55.390 ;
      RECT 91.740 50.220 92.040 55.990 ;
      RECT 95.260 50.220 95.560 53.590 ;
      RECT 98.780 50.220 99.080 55.990 ;
      RECT 102.300 50.220 102.600 55.390 ;
      RECT 105.820 50.220 106.120 55.990 ;
      RECT 109.340 50.220 109.640 54.790 ;
      RECT 112.860 50.220 113.160 55.990 ;
      RECT 116.380 50.220 116.680 55.390 ;
      RECT 119.900 50.220 120.200 55.990 ;
      RECT 123.420 50.220 123.720 54.190 ;
      RECT 126.940 50.220 127.240 55.990 ;
      RECT 130.460 50.220 130.760 55.390 ;
      RECT 133.980 50.220 134.280 55.990 ;
      RECT 137.500 50.220 137.800 54.790 ;
      RECT 141.020 50.220 141.320 55.990 ;
      RECT 144.540 50.220 144.840 55.390 ;
      RECT 148.060 50.220 148.360 55.990 ;
      RECT 151.580 50.220 151.880 51.790 ;
      RECT 155.100 50.220 155.400 51.790 ;
      RECT 158.620 50.220 158.920 51.790 ;
      RECT 162.140 50.220 162.440 51.790 ;
      RECT 0.030 56.790 176.340 57.670 ;
    LAYER Metal2 ;
      RECT 168.010 0.270 168.410 0.670 ;
      RECT 168.010 1.950 168.410 2.350 ;
      RECT 2.010 14.370 174.660 14.670 ;
      RECT 2.010 14.970 174.660 15.270 ;
      RECT 2.010 15.570 174.660 15.870 ;
      RECT 2.010 16.170 174.660 16.470 ;
      RECT 2.010 16.770 174.660 17.070 ;
      RECT 2.010 17.370 174.660 17.670 ;
      RECT 2.010 17.970 174.660 18.270 ;
      RECT 2.010 18.570 174.660 18.870 ;
      RECT 2.010 19.170 174.660 19.470 ;
      RECT 168.010 20.210 168.410 20.610 ;
      RECT 2.010 32.630 174.660 32.930 ;
      RECT 2.010 33.230 174.660 33.530 ;
      RECT 2.010 33.830 174.660 34.130 ;
      RECT 2.010 34.430 174.660 34.730 ;
      RECT 2.010 35.030 174.660 35.330 ;
      RECT 2.010 35.630 174.660 35.930 ;
      RECT 2.010 36.230 174.660 36.530 ;
      RECT 2.010 36.830 174.660 37.130 ;
      RECT 2.010 37.430 174.660 37.730 ;
      RECT 168.010 38.470 168.410 38.870 ;
      RECT 2.010 50.890 174.660 51.190 ;
      RECT 2.010 51.490 174.660 51.790 ;
      RECT 2.010 52.090 174.660 52.390 ;
      RECT 2.010 52.690 174.660 52.990 ;
      RECT 2.010 53.290 174.660 53.590 ;
      RECT 2.010 53.890 174.660 54.190 ;
      RECT 2.010 54.490 174.660 54.790 ;
      RECT 2.010 55.090 174.660 55.390 ;
      RECT 2.010 55.690 174.660 55.990 ;
  END
END mirror_n7_r3

END LIBRARY
