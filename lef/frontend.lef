VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO frontend
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN frontend 0 0 ;
  SIZE 164.880 BY 170.970 ;
  PIN VIN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 44.350 169.970 44.650 170.970 ;
    END
  END VIN
  PIN IBIAS
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 149.320 169.970 149.620 170.970 ;
    END
  END IBIAS
  PIN RST
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 146.550 169.970 146.850 170.970 ;
    END
  END RST
  PIN VRST
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 131.850 169.970 132.150 170.970 ;
    END
  END VRST
  PIN VOUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 83.550 169.970 83.850 170.970 ;
    END
  END VOUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal5 ;
        RECT 129.750 169.970 130.050 170.970 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal5 ;
        RECT 86.350 169.970 86.650 170.970 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.030 87.730 0.910 ;
      RECT 88.790 0.030 138.420 0.910 ;
      RECT 0.030 0.910 0.910 86.850 ;
      RECT 86.850 0.910 87.730 86.850 ;
      RECT 88.790 0.910 89.670 48.780 ;
      RECT 137.540 0.910 138.420 48.780 ;
      RECT 88.790 48.780 138.420 49.660 ;
      RECT 0.030 86.850 87.730 87.730 ;
      RECT 0.030 95.930 47.690 96.810 ;
      RECT 48.750 95.930 86.550 96.810 ;
      RECT 87.610 95.930 107.730 96.810 ;
      RECT 108.790 95.930 122.110 96.810 ;
      RECT 123.170 95.930 138.270 96.810 ;
      RECT 0.030 96.810 0.910 97.990 ;
      RECT 46.810 96.810 47.690 97.990 ;
      RECT 48.750 96.810 49.630 98.010 ;
      RECT 85.670 96.810 86.550 98.010 ;
      RECT 87.610 96.810 88.490 98.010 ;
      RECT 106.850 96.810 107.730 98.010 ;
      RECT 108.790 96.810 109.670 98.010 ;
      RECT 121.230 96.810 122.110 98.010 ;
      RECT 123.170 96.810 124.050 106.470 ;
      RECT 137.390 96.810 138.270 106.470 ;
      RECT 2.990 97.590 3.450 98.290 ;
      RECT 52.210 97.610 53.170 98.270 ;
      RECT 91.070 97.610 92.030 98.270 ;
      RECT 103.310 97.610 104.270 98.270 ;
      RECT 112.250 97.610 113.210 98.270 ;
      RECT 0.030 97.990 2.590 98.290 ;
      RECT 3.850 97.990 5.170 98.290 ;
      RECT 5.570 97.990 6.890 98.290 ;
      RECT 7.290 97.990 8.610 98.290 ;
      RECT 9.010 97.990 10.330 98.290 ;
      RECT 10.730 97.990 12.050 98.290 ;
      RECT 12.450 97.990 13.770 98.290 ;
      RECT 14.170 97.990 15.490 98.290 ;
      RECT 15.890 97.990 17.210 98.290 ;
      RECT 17.610 97.990 18.930 98.290 ;
      RECT 19.330 97.990 20.650 98.290 ;
      RECT 21.050 97.990 22.370 98.290 ;
      RECT 22.770 97.990 24.090 98.290 ;
      RECT 24.490 97.990 25.810 98.290 ;
      RECT 26.210 97.990 27.530 98.290 ;
      RECT 27.930 97.990 29.250 98.290 ;
      RECT 29.650 97.990 30.970 98.290 ;
      RECT 31.370 97.990 32.690 98.290 ;
      RECT 33.090 97.990 34.410 98.290 ;
      RECT 34.810 97.990 36.130 98.290 ;
      RECT 36.530 97.990 37.850 98.290 ;
      RECT 38.250 97.990 39.570 98.290 ;
      RECT 39.970 97.990 41.290 98.290 ;
      RECT 41.690 97.990 43.010 98.290 ;
      RECT 43.410 97.990 44.730 98.290 ;
      RECT 45.130 97.990 47.690 98.290 ;
      RECT 48.750 98.010 51.810 98.270 ;
      RECT 53.570 98.010 55.890 98.270 ;
      RECT 56.290 98.010 58.610 98.270 ;
      RECT 59.010 98.010 61.330 98.270 ;
      RECT 61.730 98.010 64.050 98.270 ;
      RECT 64.450 98.010 66.770 98.270 ;
      RECT 67.170 98.010 69.490 98.270 ;
      RECT 69.890 98.010 72.210 98.270 ;
      RECT 72.610 98.010 74.930 98.270 ;
      RECT 75.330 98.010 77.650 98.270 ;
      RECT 78.050 98.010 80.370 98.270 ;
      RECT 80.770 98.010 83.090 98.270 ;
      RECT 83.490 98.010 86.550 98.270 ;
      RECT 87.610 98.010 90.670 98.270 ;
      RECT 92.430 98.010 94.750 98.270 ;
      RECT 95.150 98.010 97.470 98.270 ;
      RECT 97.870 98.010 100.190 98.270 ;
      RECT 100.590 98.010 102.910 98.270 ;
      RECT 104.670 98.010 107.730 98.270 ;
      RECT 108.790 98.010 111.850 98.270 ;
      RECT 113.610 98.010 115.930 98.270 ;
      RECT 116.330 98.010 118.650 98.270 ;
      RECT 119.050 98.010 122.110 98.270 ;
      RECT 48.750 98.270 49.630 127.870 ;
      RECT 85.670 98.270 86.550 127.870 ;
      RECT 87.610 98.270 88.490 113.340 ;
      RECT 106.850 98.270 107.730 113.340 ;
      RECT 108.790 98.270 109.670 111.990 ;
      RECT 121.230 98.270 122.110 111.990 ;
      RECT 0.030 98.290 0.910 138.460 ;
      RECT 46.810 98.290 47.690 138.460 ;
      RECT 125.630 98.450 134.490 99.050 ;
      RECT 125.850 99.050 126.150 101.190 ;
      RECT 127.230 99.050 127.530 101.190 ;
      RECT 130.010 99.050 130.310 101.190 ;
      RECT 131.390 99.050 131.690 101.190 ;
      RECT 127.930 99.690 128.230 101.190 ;
      RECT 129.310 100.290 129.610 101.190 ;
      RECT 125.920 101.190 126.080 103.090 ;
      RECT 127.300 101.190 127.460 103.090 ;
      RECT 128.000 101.190 128.160 103.190 ;
      RECT 129.380 101.190 129.540 103.190 ;
      RECT 130.080 101.190 130.240 103.090 ;
      RECT 131.460 101.190 131.620 103.090 ;
      RECT 125.920 103.090 127.460 103.650 ;
      RECT 130.080 103.090 131.620 103.650 ;
      RECT 128.300 103.390 129.240 103.650 ;
      RECT 128.620 103.650 128.920 104.470 ;
      RECT 123.170 106.470 138.270 107.350 ;
      RECT 123.170 108.410 133.760 109.290 ;
      RECT 123.170 109.290 124.050 118.830 ;
      RECT 132.880 109.290 133.760 118.830 ;
      RECT 124.985 110.230 129.980 110.830 ;
      RECT 125.150 110.830 125.450 112.970 ;
      RECT 125.660 110.830 125.960 112.970 ;
      RECT 127.570 110.830 127.870 112.970 ;
      RECT 128.080 110.830 128.380 112.970 ;
      RECT 126.360 111.470 126.660 112.970 ;
      RECT 108.790 111.990 111.850 112.250 ;
      RECT 112.250 111.990 114.570 112.250 ;
      RECT 114.970 111.990 117.290 112.250 ;
      RECT 117.690 111.990 118.650 112.650 ;
      RECT 119.050 111.990 122.110 112.250 ;
      RECT 126.870 112.070 127.170 112.970 ;
      RECT 108.790 112.250 109.670 113.450 ;
      RECT 121.230 112.250 122.110 113.450 ;
      RECT 125.220 112.970 125.380 114.370 ;
      RECT 125.730 112.970 125.890 114.370 ;
      RECT 126.430 112.970 126.590 114.470 ;
      RECT 126.940 112.970 127.100 114.470 ;
      RECT 127.640 112.970 127.800 114.370 ;
      RECT 128.150 112.970 128.310 114.370 ;
      RECT 87.610 113.340 90.670 113.600 ;
      RECT 91.070 113.340 93.390 113.600 ;
      RECT 93.790 113.340 96.110 113.600 ;
      RECT 96.510 113.340 98.830 113.600 ;
      RECT 99.230 113.340 101.550 113.600 ;
      RECT 101.950 113.340 104.270 113.600 ;
      RECT 104.670 113.340 107.730 113.600 ;
      RECT 108.790 113.450 122.110 114.330 ;
      RECT 87.610 113.600 88.490 114.800 ;
      RECT 106.850 113.600 107.730 114.800 ;
      RECT 125.220 114.370 125.890 114.930 ;
      RECT 127.640 114.370 128.310 114.930 ;
      RECT 126.585 114.670 126.945 114.930 ;
      RECT 87.610 114.800 107.730 115.680 ;
      RECT 126.615 114.930 126.915 115.750 ;
      RECT 130.230 117.340 130.830 117.940 ;
      RECT 123.170 118.830 133.760 119.710 ;
      RECT 123.170 120.770 135.660 121.650 ;
      RECT 123.170 121.650 124.050 130.810 ;
      RECT 134.780 121.650 135.660 130.810 ;
      RECT 125.685 123.290 131.880 123.890 ;
      RECT 125.850 123.890 126.150 126.030 ;
      RECT 126.360 123.890 126.660 126.030 ;
      RECT 128.270 123.890 128.570 126.030 ;
      RECT 128.780 123.890 129.080 126.030 ;
      RECT 127.060 124.530 127.360 126.030 ;
      RECT 127.570 125.130 127.870 126.030 ;
      RECT 125.920 126.030 126.080 127.430 ;
      RECT 126.430 126.030 126.590 127.430 ;
      RECT 127.130 126.030 127.290 127.530 ;
      RECT 127.640 126.030 127.800 127.530 ;
      RECT 128.340 126.030 128.500 127.430 ;
      RECT 128.850 126.030 129.010 127.430 ;
      RECT 125.920 127.430 126.590 127.990 ;
      RECT 128.340 127.430 129.010 127.990 ;
      RECT 127.285 127.730 127.645 127.990 ;
      RECT 48.750 127.870 51.810 128.130 ;
      RECT 52.210 127.870 54.530 128.130 ;
      RECT 54.930 127.870 57.250 128.130 ;
      RECT 57.650 127.870 59.970 128.130 ;
      RECT 60.370 127.870 62.690 128.130 ;
      RECT 63.090 127.870 65.410 128.130 ;
      RECT 65.810 127.870 68.130 128.130 ;
      RECT 68.530 127.870 70.850 128.130 ;
      RECT 71.250 127.870 73.570 128.130 ;
      RECT 73.970 127.870 76.290 128.130 ;
      RECT 76.690 127.870 79.010 128.130 ;
      RECT 79.410 127.870 81.730 128.130 ;
      RECT 82.130 127.870 83.090 128.530 ;
      RECT 83.490 127.870 86.550 128.130 ;
      RECT 127.315 127.990 127.615 128.810 ;
      RECT 48.750 128.130 49.630 129.330 ;
      RECT 85.670 128.130 86.550 129.330 ;
      RECT 48.750 129.330 86.550 130.210 ;
      RECT 123.170 130.810 135.660 131.690 ;
      RECT 0.030 138.460 2.590 138.760 ;
      RECT 2.990 138.460 4.310 138.760 ;
      RECT 4.710 138.460 6.030 138.760 ;
      RECT 6.430 138.460 7.750 138.760 ;
      RECT 8.150 138.460 9.470 138.760 ;
      RECT 9.870 138.460 11.190 138.760 ;
      RECT 11.590 138.460 12.910 138.760 ;
      RECT 13.310 138.460 14.630 138.760 ;
      RECT 15.030 138.460 16.350 138.760 ;
      RECT 16.750 138.460 18.070 138.760 ;
      RECT 18.470 138.460 19.790 138.760 ;
      RECT 20.190 138.460 21.510 138.760 ;
      RECT 21.910 138.460 23.230 138.760 ;
      RECT 23.630 138.460 24.950 138.760 ;
      RECT 25.350 138.460 26.670 138.760 ;
      RECT 27.070 138.460 28.390 138.760 ;
      RECT 28.790 138.460 30.110 138.760 ;
      RECT 30.510 138.460 31.830 138.760 ;
      RECT 32.230 138.460 33.550 138.760 ;
      RECT 33.950 138.460 35.270 138.760 ;
      RECT 35.670 138.460 36.990 138.760 ;
      RECT 37.390 138.460 38.710 138.760 ;
      RECT 39.110 138.460 40.430 138.760 ;
      RECT 40.830 138.460 42.150 138.760 ;
      RECT 42.550 138.460 43.870 138.760 ;
      RECT 44.270 138.460 44.730 139.160 ;
      RECT 45.130 138.460 47.690 138.760 ;
      RECT 0.030 138.760 0.910 139.940 ;
      RECT 46.810 138.760 47.690 139.940 ;
      RECT 0.030 139.940 47.690 140.820 ;
      RECT 83.040 150.680 152.000 151.560 ;
      RECT 153.060 150.680 164.850 151.560 ;
      RECT 83.040 151.560 83.920 161.220 ;
      RECT 151.120 151.560 152.000 161.220 ;
      RECT 153.060 151.560 153.940 169.060 ;
      RECT 163.970 151.560 164.850 169.060 ;
      RECT 0.200 152.050 80.860 152.930 ;
      RECT 155.575 152.500 161.070 153.100 ;
      RECT 0.200 152.930 1.080 154.300 ;
      RECT 6.380 152.930 8.440 154.300 ;
      RECT 13.740 152.930 15.800 158.640 ;
      RECT 21.100 152.930 23.160 158.640 ;
      RECT 28.460 152.930 30.520 158.640 ;
      RECT 35.820 152.930 37.880 158.640 ;
      RECT 43.180 152.930 45.240 158.640 ;
      RECT 50.540 152.930 52.600 158.640 ;
      RECT 57.900 152.930 59.960 158.640 ;
      RECT 65.260 152.930 67.320 158.640 ;
      RECT 72.620 152.930 74.680 154.300 ;
      RECT 79.980 152.930 80.860 154.300 ;
      RECT 155.740 153.100 156.040 154.640 ;
      RECT 156.250 153.100 156.550 154.640 ;
      RECT 156.950 153.100 157.250 154.640 ;
      RECT 158.160 153.100 158.460 154.640 ;
      RECT 158.670 153.100 158.970 154.640 ;
      RECT 85.560 153.200 148.920 153.800 ;
      RECT 157.460 153.740 157.760 154.640 ;
      RECT 85.720 153.800 86.020 155.940 ;
      RECT 91.100 153.800 91.400 155.940 ;
      RECT 91.800 153.800 92.100 155.940 ;
      RECT 97.880 153.800 98.180 155.940 ;
      RECT 103.960 153.800 104.260 155.940 ;
      RECT 110.040 153.800 110.340 155.940 ;
      RECT 116.120 153.800 116.420 155.940 ;
      RECT 122.200 153.800 122.500 155.940 ;
      RECT 128.280 153.800 128.580 155.940 ;
      RECT 134.360 153.800 134.660 155.940 ;
      RECT 140.440 153.800 140.740 155.940 ;
      RECT 145.820 153.800 146.120 155.940 ;
      RECT 0.200 154.300 8.440 156.810 ;
      RECT 10.115 154.300 12.065 154.540 ;
      RECT 17.475 154.300 19.425 154.540 ;
      RECT 24.835 154.300 26.785 154.540 ;
      RECT 32.195 154.300 34.145 154.540 ;
      RECT 39.555 154.300 41.505 154.540 ;
      RECT 46.915 154.300 48.865 154.540 ;
      RECT 54.275 154.300 56.225 154.540 ;
      RECT 61.635 154.300 63.585 154.540 ;
      RECT 68.995 154.300 70.945 154.540 ;
      RECT 72.620 154.300 80.860 156.810 ;
      RECT 97.180 154.440 97.480 155.940 ;
      RECT 109.340 154.440 109.640 155.940 ;
      RECT 127.580 154.440 127.880 155.940 ;
      RECT 139.740 154.440 140.040 155.940 ;
      RECT 155.810 154.640 155.970 156.040 ;
      RECT 156.320 154.640 156.480 156.040 ;
      RECT 157.020 154.640 157.180 156.140 ;
      RECT 157.530 154.640 157.690 156.140 ;
      RECT 158.230 154.640 158.390 156.040 ;
      RECT 158.740 154.640 158.900 156.040 ;
      RECT 10.740 154.775 11.440 156.330 ;
      RECT 18.100 154.775 18.800 156.330 ;
      RECT 25.460 154.775 26.160 156.330 ;
      RECT 32.820 154.775 33.520 156.330 ;
      RECT 40.180 154.775 40.880 156.330 ;
      RECT 47.540 154.775 48.240 156.330 ;
      RECT 54.900 154.775 55.600 156.330 ;
      RECT 62.260 154.775 62.960 156.330 ;
      RECT 69.620 154.775 70.320 156.330 ;
      RECT 103.260 155.040 103.560 155.940 ;
      RECT 115.420 155.040 115.720 155.940 ;
      RECT 121.500 155.040 121.800 155.940 ;
      RECT 133.660 155.040 133.960 155.940 ;
      RECT 85.790 155.940 85.950 157.840 ;
      RECT 91.170 155.940 91.330 157.840 ;
      RECT 91.870 155.940 92.030 157.940 ;
      RECT 97.250 155.940 97.410 157.940 ;
      RECT 97.950 155.940 98.110 157.940 ;
      RECT 103.330 155.940 103.490 157.940 ;
      RECT 104.030 155.940 104.190 157.940 ;
      RECT 109.410 155.940 109.570 157.940 ;
      RECT 110.110 155.940 110.270 157.940 ;
      RECT 115.490 155.940 115.650 157.940 ;
      RECT 116.190 155.940 116.350 157.940 ;
      RECT 121.570 155.940 121.730 157.940 ;
      RECT 122.270 155.940 122.430 157.940 ;
      RECT 127.650 155.940 127.810 157.940 ;
      RECT 128.350 155.940 128.510 157.940 ;
      RECT 133.730 155.940 133.890 157.940 ;
      RECT 134.430 155.940 134.590 157.940 ;
      RECT 139.810 155.940 139.970 157.940 ;
      RECT 140.510 155.940 140.670 157.840 ;
      RECT 145.890 155.940 146.050 157.840 ;
      RECT 155.810 156.040 156.480 156.600 ;
      RECT 158.230 156.040 158.900 156.600 ;
      RECT 157.175 156.340 157.535 156.600 ;
      RECT 10.165 156.570 12.015 156.810 ;
      RECT 17.525 156.570 19.375 156.810 ;
      RECT 24.885 156.570 26.735 156.810 ;
      RECT 32.245 156.570 34.095 156.810 ;
      RECT 39.605 156.570 41.455 156.810 ;
      RECT 46.965 156.570 48.815 156.810 ;
      RECT 54.325 156.570 56.175 156.810 ;
      RECT 61.685 156.570 63.535 156.810 ;
      RECT 69.045 156.570 70.895 156.810 ;
      RECT 157.205 156.600 157.505 157.420 ;
      RECT 0.200 156.810 1.080 158.640 ;
      RECT 6.380 156.810 8.440 158.640 ;
      RECT 72.620 156.810 74.680 158.640 ;
      RECT 79.980 156.810 80.860 158.640 ;
      RECT 85.790 157.840 91.330 158.400 ;
      RECT 140.510 157.840 146.050 158.400 ;
      RECT 92.300 158.140 96.980 158.400 ;
      RECT 98.380 158.140 103.060 158.400 ;
      RECT 104.460 158.140 109.140 158.400 ;
      RECT 110.540 158.140 115.220 158.400 ;
      RECT 116.620 158.140 121.300 158.400 ;
      RECT 122.700 158.140 127.380 158.400 ;
      RECT 128.780 158.140 133.460 158.400 ;
      RECT 134.860 158.140 139.540 158.400 ;
      RECT 94.490 158.400 94.790 159.220 ;
      RECT 100.570 158.400 100.870 159.220 ;
      RECT 106.650 158.400 106.950 159.220 ;
      RECT 112.730 158.400 113.030 159.220 ;
      RECT 118.810 158.400 119.110 159.220 ;
      RECT 124.890 158.400 125.190 159.220 ;
      RECT 130.970 158.400 131.270 159.220 ;
      RECT 137.050 158.400 137.350 159.220 ;
      RECT 0.200 158.640 80.860 159.520 ;
      RECT 155.575 159.060 161.770 159.660 ;
      RECT 155.740 159.660 156.040 161.200 ;
      RECT 156.250 159.660 156.550 161.200 ;
      RECT 156.950 159.660 157.250 161.200 ;
      RECT 158.160 159.660 158.460 161.200 ;
      RECT 158.670 159.660 158.970 161.200 ;
      RECT 157.460 160.300 157.760 161.200 ;
      RECT 155.810 161.200 155.970 164.100 ;
      RECT 156.320 161.200 156.480 164.100 ;
      RECT 157.020 161.200 157.180 164.200 ;
      RECT 157.530 161.200 157.690 164.200 ;
      RECT 158.230 161.200 158.390 164.100 ;
      RECT 158.740 161.200 158.900 164.100 ;
      RECT 83.040 161.220 152.000 162.100 ;
      RECT 155.810 164.100 156.480 164.660 ;
      RECT 158.230 164.100 158.900 164.660 ;
      RECT 157.175 164.400 157.535 164.660 ;
      RECT 157.205 164.660 157.505 165.480 ;
      RECT 162.020 167.570 162.620 168.170 ;
      RECT 153.060 169.060 164.850 169.940 ;
    LAYER Metal2 ;
      RECT 2.680 0.270 3.080 0.670 ;
      RECT 3.680 0.270 4.080 0.670 ;
      RECT 4.680 0.270 5.080 0.670 ;
      RECT 5.680 0.270 6.080 0.670 ;
      RECT 6.680 0.270 7.080 0.670 ;
      RECT 7.680 0.270 8.080 0.670 ;
      RECT 8.680 0.270 9.080 0.670 ;
      RECT 9.680 0.270 10.080 0.670 ;
      RECT 10.680 0.270 11.080 0.670 ;
      RECT 11.680 0.270 12.080 0.670 ;
      RECT 12.680 0.270 13.080 0.670 ;
      RECT 13.680 0.270 14.080 0.670 ;
      RECT 14.680 0.270 15.080 0.670 ;
      RECT 15.680 0.270 16.080 0.670 ;
      RECT 16.680 0.270 17.080 0.670 ;
      RECT 17.680 0.270 18.080 0.670 ;
      RECT 18.680 0.270 19.080 0.670 ;
      RECT 19.680 0.270 20.080 0.670 ;
      RECT 20.680 0.270 21.080 0.670 ;
      RECT 21.680 0.270 22.080 0.670 ;
      RECT 22.680 0.270 23.080 0.670 ;
      RECT 23.680 0.270 24.080 0.670 ;
      RECT 24.680 0.270 25.080 0.670 ;
      RECT 25.680 0.270 26.080 0.670 ;
      RECT 26.680 0.270 27.080 0.670 ;
      RECT 27.680 0.270 28.080 0.670 ;
      RECT 28.680 0.270 29.080 0.670 ;
      RECT 29.680 0.270 30.080 0.670 ;
      RECT 30.680 0.270 31.080 0.670 ;
      RECT 31.680 0.270 32.080 0.670 ;
      RECT 32.680 0.270 33.080 0.670 ;
      RECT 33.680 0.270 34.080 0.670 ;
      RECT 34.680 0.270 35.080 0.670 ;
      RECT 35.680 0.270 36.080 0.670 ;
      RECT 36.680 0.270 37.080 0.670 ;
      RECT 37.680 0.270 38.080 0.670 ;
      RECT 38.680 0.270 39.080 0.670 ;
      RECT 39.680 0.270 40.080 0.670 ;
      RECT 40.680 0.270 41.080 0.670 ;
      RECT 41.680 0.270 42.080 0.670 ;
      RECT 42.680 0.270 43.080 0.670 ;
      RECT 43.680 0.270 44.080 0.670 ;
      RECT 44.680 0.270 45.080 0.670 ;
      RECT 45.680 0.270 46.080 0.670 ;
      RECT 46.680 0.270 47.080 0.670 ;
      RECT 47.680 0.270 48.080 0.670 ;
      RECT 48.680 0.270 49.080 0.670 ;
      RECT 49.680 0.270 50.080 0.670 ;
      RECT 50.680 0.270 51.080 0.670 ;
      RECT 51.680 0.270 52.080 0.670 ;
      RECT 52.680 0.270 53.080 0.670 ;
      RECT 53.680 0.270 54.080 0.670 ;
      RECT 54.680 0.270 55.080 0.670 ;
      RECT 55.680 0.270 56.080 0.670 ;
      RECT 56.680 0.270 57.080 0.670 ;
      RECT 57.680 0.270 58.080 0.670 ;
      RECT 58.680 0.270 59.080 0.670 ;
      RECT 59.680 0.270 60.080 0.670 ;
      RECT 60.680 0.270 61.080 0.670 ;
      RECT 61.680 0.270 62.080 0.670 ;
      RECT 62.680 0.270 63.080 0.670 ;
      RECT 63.680 0.270 64.080 0.670 ;
      RECT 64.680 0.270 65.080 0.670 ;
      RECT 65.680 0.270 66.080 0.670 ;
      RECT 66.680 0.270 67.080 0.670 ;
      RECT 67.680 0.270 68.080 0.670 ;
      RECT 68.680 0.270 69.080 0.670 ;
      RECT 69.680 0.270 70.080 0.670 ;
      RECT 70.680 0.270 71.080 0.670 ;
      RECT 71.680 0.270 72.080 0.670 ;
      RECT 72.680 0.270 73.080 0.670 ;
      RECT 73.680 0.270 74.080 0.670 ;
      RECT 74.680 0.270 75.080 0.670 ;
      RECT 75.680 0.270 76.080 0.670 ;
      RECT 76.680 0.270 77.080 0.670 ;
      RECT 77.680 0.270 78.080 0.670 ;
      RECT 78.680 0.270 79.080 0.670 ;
      RECT 79.680 0.270 80.080 0.670 ;
      RECT 80.680 0.270 81.080 0.670 ;
      RECT 81.680 0.270 82.080 0.670 ;
      RECT 82.680 0.270 83.080 0.670 ;
      RECT 83.680 0.270 84.080 0.670 ;
      RECT 84.680 0.270 85.080 0.670 ;
      RECT 91.405 0.270 91.805 0.670 ;
      RECT 92.405 0.270 92.805 0.670 ;
      RECT 93.405 0.270 93.805 0.670 ;
      RECT 94.405 0.270 94.805 0.670 ;
      RECT 95.405 0.270 95.805 0.670 ;
      RECT 96.405 0.270 96.805 0.670 ;
      RECT 97.405 0.270 97.805 0.670 ;
      RECT 98.405 0.270 98.805 0.670 ;
      RECT 99.405 0.270 99.805 0.670 ;
      RECT 100.405 0.270 100.805 0.670 ;
      RECT 101.405 0.270 101.805 0.670 ;
      RECT 102.405 0.270 102.805 0.670 ;
      RECT 103.405 0.270 103.805 0.670 ;
      RECT 104.405 0.270 104.805 0.670 ;
      RECT 105.405 0.270 105.805 0.670 ;
      RECT 106.405 0.270 106.805 0.670 ;
      RECT 107.405 0.270 107.805 0.670 ;
      RECT 108.405 0.270 108.805 0.670 ;
      RECT 109.405 0.270 109.805 0.670 ;
      RECT 110.405 0.270 110.805 0.670 ;
      RECT 111.405 0.270 111.805 0.670 ;
      RECT 112.405 0.270 112.805 0.670 ;
      RECT 113.405 0.270 113.805 0.670 ;
      RECT 114.405 0.270 114.805 0.670 ;
      RECT 115.405 0.270 115.805 0.670 ;
      RECT 116.405 0.270 116.805 0.670 ;
      RECT 117.405 0.270 117.805 0.670 ;
      RECT 118.405 0.270 118.805 0.670 ;
      RECT 119.405 0.270 119.805 0.670 ;
      RECT 120.405 0.270 120.805 0.670 ;
      RECT 121.405 0.270 121.805 0.670 ;
      RECT 122.405 0.270 122.805 0.670 ;
      RECT 123.405 0.270 123.805 0.670 ;
      RECT 124.405 0.270 124.805 0.670 ;
      RECT 125.405 0.270 125.805 0.670 ;
      RECT 126.405 0.270 126.805 0.670 ;
      RECT 127.405 0.270 127.805 0.670 ;
      RECT 128.405 0.270 128.805 0.670 ;
      RECT 129.405 0.270 129.805 0.670 ;
      RECT 130.405 0.270 130.805 0.670 ;
      RECT 131.405 0.270 131.805 0.670 ;
      RECT 132.405 0.270 132.805 0.670 ;
      RECT 133.405 0.270 133.805 0.670 ;
      RECT 134.405 0.270 134.805 0.670 ;
      RECT 135.405 0.270 135.805 0.670 ;
      RECT 89.080 49.020 89.380 88.760 ;
      RECT 0.320 87.090 0.620 88.760 ;
      RECT 133.440 96.170 133.840 96.570 ;
      RECT 3.070 97.740 3.370 141.850 ;
      RECT 52.540 97.740 52.840 141.850 ;
      RECT 91.400 97.740 91.700 141.850 ;
      RECT 103.640 97.740 103.940 141.850 ;
      RECT 112.580 97.740 112.880 141.850 ;
      RECT 134.140 98.550 134.540 98.950 ;
      RECT 125.850 99.690 135.890 99.990 ;
      RECT 125.850 100.290 136.590 100.590 ;
      RECT 125.850 104.170 135.190 104.470 ;
      RECT 129.630 108.650 130.030 109.050 ;
      RECT 129.630 110.330 130.030 110.730 ;
      RECT 125.150 111.470 131.380 111.770 ;
      RECT 125.150 112.070 132.080 112.370 ;
      RECT 118.020 112.120 118.320 141.850 ;
      RECT 109.080 113.690 109.380 141.850 ;
      RECT 87.900 115.040 88.200 141.850 ;
      RECT 125.150 115.450 130.680 115.750 ;
      RECT 130.330 117.440 130.730 117.840 ;
      RECT 130.830 121.010 131.230 121.410 ;
      RECT 131.530 123.390 131.930 123.790 ;
      RECT 125.850 124.530 133.280 124.830 ;
      RECT 125.850 125.130 133.980 125.430 ;
      RECT 82.460 128.000 82.760 141.850 ;
      RECT 125.850 128.510 132.580 128.810 ;
      RECT 49.040 129.570 49.340 141.850 ;
      RECT 44.350 138.610 44.650 141.850 ;
      RECT 0.320 140.180 0.620 141.850 ;
      RECT 40.380 150.650 40.680 154.300 ;
      RECT 81.660 150.650 81.960 160.920 ;
      RECT 147.870 150.920 148.270 151.320 ;
      RECT 160.720 150.920 161.120 151.320 ;
      RECT 10.940 151.250 11.240 154.300 ;
      RECT 18.300 151.250 18.600 154.300 ;
      RECT 25.660 151.250 25.960 154.300 ;
      RECT 33.020 151.250 33.320 154.300 ;
      RECT 47.740 151.250 48.040 154.300 ;
      RECT 55.100 151.250 55.400 154.300 ;
      RECT 62.460 151.250 62.760 154.300 ;
      RECT 69.820 151.250 70.120 154.300 ;
      RECT 3.530 152.290 3.930 152.690 ;
      RECT 160.720 152.600 161.120 153.000 ;
      RECT 148.570 153.300 148.970 153.700 ;
      RECT 155.740 153.740 163.170 154.040 ;
      RECT 10.740 154.300 11.440 154.540 ;
      RECT 18.100 154.300 18.800 154.540 ;
      RECT 25.460 154.300 26.160 154.540 ;
      RECT 32.820 154.300 33.520 154.540 ;
      RECT 40.180 154.300 40.880 154.540 ;
      RECT 47.540 154.300 48.240 154.540 ;
      RECT 54.900 154.300 55.600 154.540 ;
      RECT 62.260 154.300 62.960 154.540 ;
      RECT 69.620 154.300 70.320 154.540 ;
      RECT 85.720 154.440 149.620 154.740 ;
      RECT 2.805 154.775 4.655 156.330 ;
      RECT 7.560 154.775 73.500 156.330 ;
      RECT 76.405 154.775 78.255 156.330 ;
      RECT 85.720 155.040 150.320 155.340 ;
      RECT 10.740 156.570 11.440 156.810 ;
      RECT 18.100 156.570 18.800 156.810 ;
      RECT 25.460 156.570 26.160 156.810 ;
      RECT 32.820 156.570 33.520 156.810 ;
      RECT 40.180 156.570 40.880 156.810 ;
      RECT 47.540 156.570 48.240 156.810 ;
      RECT 54.900 156.570 55.600 156.810 ;
      RECT 62.260 156.570 62.960 156.810 ;
      RECT 69.620 156.570 70.320 156.810 ;
      RECT 10.940 156.810 11.240 160.320 ;
      RECT 18.300 156.810 18.600 160.320 ;
      RECT 25.660 156.810 25.960 160.320 ;
      RECT 33.020 156.810 33.320 160.320 ;
      RECT 40.380 156.810 40.680 160.920 ;
      RECT 47.740 156.810 48.040 160.320 ;
      RECT 55.100 156.810 55.400 160.320 ;
      RECT 62.460 156.810 62.760 160.320 ;
      RECT 69.820 156.810 70.120 160.320 ;
      RECT 155.740 157.120 162.470 157.420 ;
      RECT 85.720 158.920 149.620 159.220 ;
      RECT 161.420 159.160 161.820 159.560 ;
      RECT 155.740 160.300 163.170 160.600 ;
      RECT 155.740 165.180 162.470 165.480 ;
      RECT 162.120 167.670 162.520 168.070 ;
    LAYER Metal3 ;
      RECT 2.680 0.270 3.080 0.670 ;
      RECT 3.680 0.270 4.080 0.670 ;
      RECT 4.680 0.270 5.080 0.670 ;
      RECT 5.680 0.270 6.080 0.670 ;
      RECT 6.680 0.270 7.080 0.670 ;
      RECT 7.680 0.270 8.080 0.670 ;
      RECT 8.680 0.270 9.080 0.670 ;
      RECT 9.680 0.270 10.080 0.670 ;
      RECT 10.680 0.270 11.080 0.670 ;
      RECT 11.680 0.270 12.080 0.670 ;
      RECT 12.680 0.270 13.080 0.670 ;
      RECT 13.680 0.270 14.080 0.670 ;
      RECT 14.680 0.270 15.080 0.670 ;
      RECT 15.680 0.270 16.080 0.670 ;
      RECT 16.680 0.270 17.080 0.670 ;
      RECT 17.680 0.270 18.080 0.670 ;
      RECT 18.680 0.270 19.080 0.670 ;
      RECT 19.680 0.270 20.080 0.670 ;
      RECT 20.680 0.270 21.080 0.670 ;
      RECT 21.680 0.270 22.080 0.670 ;
      RECT 22.680 0.270 23.080 0.670 ;
      RECT 23.680 0.270 24.080 0.670 ;
      RECT 24.680 0.270 25.080 0.670 ;
      RECT 25.680 0.270 26.080 0.670 ;
      RECT 26.680 0.270 27.080 0.670 ;
      RECT 27.680 0.270 28.080 0.670 ;
      RECT 28.680 0.270 29.080 0.670 ;
      RECT 29.680 0.270 30.080 0.670 ;
      RECT 30.680 0.270 31.080 0.670 ;
      RECT 31.680 0.270 32.080 0.670 ;
      RECT 32.680 0.270 33.080 0.670 ;
      RECT 33.680 0.270 34.080 0.670 ;
      RECT 34.680 0.270 35.080 0.670 ;
      RECT 35.680 0.270 36.080 0.670 ;
      RECT 36.680 0.270 37.080 0.670 ;
      RECT 37.680 0.270 38.080 0.670 ;
      RECT 38.680 0.270 39.080 0.670 ;
      RECT 39.680 0.270 40.080 0.670 ;
      RECT 40.680 0.270 41.080 0.670 ;
      RECT 41.680 0.270 42.080 0.670 ;
      RECT 42.680 0.270 43.080 0.670 ;
      RECT 43.680 0.270 44.080 0.670 ;
      RECT 44.680 0.270 45.080 0.670 ;
      RECT 45.680 0.270 46.080 0.670 ;
      RECT 46.680 0.270 47.080 0.670 ;
      RECT 47.680 0.270 48.080 0.670 ;
      RECT 48.680 0.270 49.080 0.670 ;
      RECT 49.680 0.270 50.080 0.670 ;
      RECT 50.680 0.270 51.080 0.670 ;
      RECT 51.680 0.270 52.080 0.670 ;
      RECT 52.680 0.270 53.080 0.670 ;
      RECT 53.680 0.270 54.080 0.670 ;
      RECT 54.680 0.270 55.080 0.670 ;
      RECT 55.680 0.270 56.080 0.670 ;
      RECT 56.680 0.270 57.080 0.670 ;
      RECT 57.680 0.270 58.080 0.670 ;
      RECT 58.680 0.270 59.080 0.670 ;
      RECT 59.680 0.270 60.080 0.670 ;
      RECT 60.680 0.270 61.080 0.670 ;
      RECT 61.680 0.270 62.080 0.670 ;
      RECT 62.680 0.270 63.080 0.670 ;
      RECT 63.680 0.270 64.080 0.670 ;
      RECT 64.680 0.270 65.080 0.670 ;
      RECT 65.680 0.270 66.080 0.670 ;
      RECT 66.680 0.270 67.080 0.670 ;
      RECT 67.680 0.270 68.080 0.670 ;
      RECT 68.680 0.270 69.080 0.670 ;
      RECT 69.680 0.270 70.080 0.670 ;
      RECT 70.680 0.270 71.080 0.670 ;
      RECT 71.680 0.270 72.080 0.670 ;
      RECT 72.680 0.270 73.080 0.670 ;
      RECT 73.680 0.270 74.080 0.670 ;
      RECT 74.680 0.270 75.080 0.670 ;
      RECT 75.680 0.270 76.080 0.670 ;
      RECT 76.680 0.270 77.080 0.670 ;
      RECT 77.680 0.270 78.080 0.670 ;
      RECT 78.680 0.270 79.080 0.670 ;
      RECT 79.680 0.270 80.080 0.670 ;
      RECT 80.680 0.270 81.080 0.670 ;
      RECT 81.680 0.270 82.080 0.670 ;
      RECT 82.680 0.270 83.080 0.670 ;
      RECT 83.680 0.270 84.080 0.670 ;
      RECT 84.680 0.270 85.080 0.670 ;
      RECT 91.405 0.270 91.805 0.670 ;
      RECT 92.405 0.270 92.805 0.670 ;
      RECT 93.405 0.270 93.805 0.670 ;
      RECT 94.405 0.270 94.805 0.670 ;
      RECT 95.405 0.270 95.805 0.670 ;
      RECT 96.405 0.270 96.805 0.670 ;
      RECT 97.405 0.270 97.805 0.670 ;
      RECT 98.405 0.270 98.805 0.670 ;
      RECT 99.405 0.270 99.805 0.670 ;
      RECT 100.405 0.270 100.805 0.670 ;
      RECT 101.405 0.270 101.805 0.670 ;
      RECT 102.405 0.270 102.805 0.670 ;
      RECT 103.405 0.270 103.805 0.670 ;
      RECT 104.405 0.270 104.805 0.670 ;
      RECT 105.405 0.270 105.805 0.670 ;
      RECT 106.405 0.270 106.805 0.670 ;
      RECT 107.405 0.270 107.805 0.670 ;
      RECT 108.405 0.270 108.805 0.670 ;
      RECT 109.405 0.270 109.805 0.670 ;
      RECT 110.405 0.270 110.805 0.670 ;
      RECT 111.405 0.270 111.805 0.670 ;
      RECT 112.405 0.270 112.805 0.670 ;
      RECT 113.405 0.270 113.805 0.670 ;
      RECT 114.405 0.270 114.805 0.670 ;
      RECT 115.405 0.270 115.805 0.670 ;
      RECT 116.405 0.270 116.805 0.670 ;
      RECT 117.405 0.270 117.805 0.670 ;
      RECT 118.405 0.270 118.805 0.670 ;
      RECT 119.405 0.270 119.805 0.670 ;
      RECT 120.405 0.270 120.805 0.670 ;
      RECT 121.405 0.270 121.805 0.670 ;
      RECT 122.405 0.270 122.805 0.670 ;
      RECT 123.405 0.270 123.805 0.670 ;
      RECT 124.405 0.270 124.805 0.670 ;
      RECT 125.405 0.270 125.805 0.670 ;
      RECT 126.405 0.270 126.805 0.670 ;
      RECT 127.405 0.270 127.805 0.670 ;
      RECT 128.405 0.270 128.805 0.670 ;
      RECT 129.405 0.270 129.805 0.670 ;
      RECT 130.405 0.270 130.805 0.670 ;
      RECT 131.405 0.270 131.805 0.670 ;
      RECT 132.405 0.270 132.805 0.670 ;
      RECT 133.405 0.270 133.805 0.670 ;
      RECT 134.405 0.270 134.805 0.670 ;
      RECT 135.405 0.270 135.805 0.670 ;
      RECT 0.320 88.360 0.620 92.560 ;
      RECT 89.080 88.360 89.380 92.560 ;
      RECT 133.490 96.170 133.790 104.470 ;
      RECT 134.190 98.310 134.490 104.470 ;
      RECT 134.890 98.310 135.190 104.470 ;
      RECT 135.590 98.310 135.890 104.470 ;
      RECT 136.290 98.310 136.590 104.470 ;
      RECT 129.680 108.650 129.980 115.750 ;
      RECT 130.380 110.090 130.680 117.840 ;
      RECT 131.080 110.090 131.380 115.750 ;
      RECT 131.780 110.090 132.080 115.750 ;
      RECT 130.880 121.010 131.180 128.810 ;
      RECT 131.580 123.150 131.880 128.810 ;
      RECT 132.280 123.150 132.580 128.810 ;
      RECT 132.980 123.150 133.280 128.810 ;
      RECT 133.680 123.150 133.980 128.810 ;
      RECT 0.320 141.450 0.620 149.650 ;
      RECT 3.070 141.450 3.370 149.650 ;
      RECT 44.350 141.450 44.650 149.650 ;
      RECT 49.040 141.450 49.340 149.650 ;
      RECT 52.540 141.450 52.840 149.650 ;
      RECT 82.460 141.450 82.760 149.650 ;
      RECT 87.900 141.450 88.200 149.650 ;
      RECT 91.400 141.450 91.700 149.650 ;
      RECT 103.640 141.450 103.940 149.650 ;
      RECT 109.080 141.450 109.380 149.650 ;
      RECT 112.580 141.450 112.880 149.650 ;
      RECT 118.020 141.450 118.320 149.650 ;
      RECT 0.200 150.650 82.010 150.950 ;
      RECT 147.920 150.920 148.220 159.220 ;
      RECT 160.770 150.920 161.070 165.480 ;
      RECT 0.200 151.250 82.010 151.550 ;
      RECT 3.530 152.290 3.930 152.690 ;
      RECT 161.470 152.360 161.770 165.480 ;
      RECT 162.170 152.360 162.470 168.070 ;
      RECT 162.870 152.360 163.170 165.480 ;
      RECT 148.620 153.060 148.920 159.220 ;
      RECT 149.320 153.060 149.620 159.220 ;
      RECT 150.020 153.060 150.320 159.220 ;
      RECT 0.200 160.020 82.010 160.320 ;
      RECT 0.200 160.620 82.010 160.920 ;
    LAYER Metal4 ;
      RECT 2.680 0.270 3.080 0.670 ;
      RECT 3.680 0.270 4.080 0.670 ;
      RECT 4.680 0.270 5.080 0.670 ;
      RECT 5.680 0.270 6.080 0.670 ;
      RECT 6.680 0.270 7.080 0.670 ;
      RECT 7.680 0.270 8.080 0.670 ;
      RECT 8.680 0.270 9.080 0.670 ;
      RECT 9.680 0.270 10.080 0.670 ;
      RECT 10.680 0.270 11.080 0.670 ;
      RECT 11.680 0.270 12.080 0.670 ;
      RECT 12.680 0.270 13.080 0.670 ;
      RECT 13.680 0.270 14.080 0.670 ;
      RECT 14.680 0.270 15.080 0.670 ;
      RECT 15.680 0.270 16.080 0.670 ;
      RECT 16.680 0.270 17.080 0.670 ;
      RECT 17.680 0.270 18.080 0.670 ;
      RECT 18.680 0.270 19.080 0.670 ;
      RECT 19.680 0.270 20.080 0.670 ;
      RECT 20.680 0.270 21.080 0.670 ;
      RECT 21.680 0.270 22.080 0.670 ;
      RECT 22.680 0.270 23.080 0.670 ;
      RECT 23.680 0.270 24.080 0.670 ;
      RECT 24.680 0.270 25.080 0.670 ;
      RECT 25.680 0.270 26.080 0.670 ;
      RECT 26.680 0.270 27.080 0.670 ;
      RECT 27.680 0.270 28.080 0.670 ;
      RECT 28.680 0.270 29.080 0.670 ;
      RECT 29.680 0.270 30.080 0.670 ;
      RECT 30.680 0.270 31.080 0.670 ;
      RECT 31.680 0.270 32.080 0.670 ;
      RECT 32.680 0.270 33.080 0.670 ;
      RECT 33.680 0.270 34.080 0.670 ;
      RECT 34.680 0.270 35.080 0.670 ;
      RECT 35.680 0.270 36.080 0.670 ;
      RECT 36.680 0.270 37.080 0.670 ;
      RECT 37.680 0.270 38.080 0.670 ;
      RECT 38.680 0.270 39.080 0.670 ;
      RECT 39.680 0.270 40.080 0.670 ;
      RECT 40.680 0.270 41.080 0.670 ;
      RECT 41.680 0.270 42.080 0.670 ;
      RECT 42.680 0.270 43.080 0.670 ;
      RECT 43.680 0.270 44.080 0.670 ;
      RECT 44.680 0.270 45.080 0.670 ;
      RECT 45.680 0.270 46.080 0.670 ;
      RECT 46.680 0.270 47.080 0.670 ;
      RECT 47.680 0.270 48.080 0.670 ;
      RECT 48.680 0.270 49.080 0.670 ;
      RECT 49.680 0.270 50.080 0.670 ;
      RECT 50.680 0.270 51.080 0.670 ;
      RECT 51.680 0.270 52.080 0.670 ;
      RECT 52.680 0.270 53.080 0.670 ;
      RECT 53.680 0.270 54.080 0.670 ;
      RECT 54.680 0.270 55.080 0.670 ;
      RECT 55.680 0.270 56.080 0.670 ;
      RECT 56.680 0.270 57.080 0.670 ;
      RECT 57.680 0.270 58.080 0.670 ;
      RECT 58.680 0.270 59.080 0.670 ;
      RECT 59.680 0.270 60.080 0.670 ;
      RECT 60.680 0.270 61.080 0.670 ;
      RECT 61.680 0.270 62.080 0.670 ;
      RECT 62.680 0.270 63.080 0.670 ;
      RECT 63.680 0.270 64.080 0.670 ;
      RECT 64.680 0.270 65.080 0.670 ;
      RECT 65.680 0.270 66.080 0.670 ;
      RECT 66.680 0.270 67.080 0.670 ;
      RECT 67.680 0.270 68.080 0.670 ;
      RECT 68.680 0.270 69.080 0.670 ;
      RECT 69.680 0.270 70.080 0.670 ;
      RECT 70.680 0.270 71.080 0.670 ;
      RECT 71.680 0.270 72.080 0.670 ;
      RECT 72.680 0.270 73.080 0.670 ;
      RECT 73.680 0.270 74.080 0.670 ;
      RECT 74.680 0.270 75.080 0.670 ;
      RECT 75.680 0.270 76.080 0.670 ;
      RECT 76.680 0.270 77.080 0.670 ;
      RECT 77.680 0.270 78.080 0.670 ;
      RECT 78.680 0.270 79.080 0.670 ;
      RECT 79.680 0.270 80.080 0.670 ;
      RECT 80.680 0.270 81.080 0.670 ;
      RECT 81.680 0.270 82.080 0.670 ;
      RECT 82.680 0.270 83.080 0.670 ;
      RECT 83.680 0.270 84.080 0.670 ;
      RECT 84.680 0.270 85.080 0.670 ;
      RECT 91.405 0.270 91.805 0.670 ;
      RECT 92.405 0.270 92.805 0.670 ;
      RECT 93.405 0.270 93.805 0.670 ;
      RECT 94.405 0.270 94.805 0.670 ;
      RECT 95.405 0.270 95.805 0.670 ;
      RECT 96.405 0.270 96.805 0.670 ;
      RECT 97.405 0.270 97.805 0.670 ;
      RECT 98.405 0.270 98.805 0.670 ;
      RECT 99.405 0.270 99.805 0.670 ;
      RECT 100.405 0.270 100.805 0.670 ;
      RECT 101.405 0.270 101.805 0.670 ;
      RECT 102.405 0.270 102.805 0.670 ;
      RECT 103.405 0.270 103.805 0.670 ;
      RECT 104.405 0.270 104.805 0.670 ;
      RECT 105.405 0.270 105.805 0.670 ;
      RECT 106.405 0.270 106.805 0.670 ;
      RECT 107.405 0.270 107.805 0.670 ;
      RECT 108.405 0.270 108.805 0.670 ;
      RECT 109.405 0.270 109.805 0.670 ;
      RECT 110.405 0.270 110.805 0.670 ;
      RECT 111.405 0.270 111.805 0.670 ;
      RECT 112.405 0.270 112.805 0.670 ;
      RECT 113.405 0.270 113.805 0.670 ;
      RECT 114.405 0.270 114.805 0.670 ;
      RECT 115.405 0.270 115.805 0.670 ;
      RECT 116.405 0.270 116.805 0.670 ;
      RECT 117.405 0.270 117.805 0.670 ;
      RECT 118.405 0.270 118.805 0.670 ;
      RECT 119.405 0.270 119.805 0.670 ;
      RECT 120.405 0.270 120.805 0.670 ;
      RECT 121.405 0.270 121.805 0.670 ;
      RECT 122.405 0.270 122.805 0.670 ;
      RECT 123.405 0.270 123.805 0.670 ;
      RECT 124.405 0.270 124.805 0.670 ;
      RECT 125.405 0.270 125.805 0.670 ;
      RECT 126.405 0.270 126.805 0.670 ;
      RECT 127.405 0.270 127.805 0.670 ;
      RECT 128.405 0.270 128.805 0.670 ;
      RECT 129.405 0.270 129.805 0.670 ;
      RECT 130.405 0.270 130.805 0.670 ;
      RECT 131.405 0.270 131.805 0.670 ;
      RECT 132.405 0.270 132.805 0.670 ;
      RECT 133.405 0.270 133.805 0.670 ;
      RECT 134.405 0.270 134.805 0.670 ;
      RECT 135.405 0.270 135.805 0.670 ;
      RECT 0.320 88.410 86.650 88.710 ;
      RECT 86.350 89.010 89.380 89.310 ;
      RECT 86.350 96.320 133.790 96.620 ;
      RECT 129.750 98.460 134.490 98.760 ;
      RECT 81.450 99.060 135.190 99.360 ;
      RECT 126.950 99.660 135.890 99.960 ;
      RECT 83.550 100.260 136.590 100.560 ;
      RECT 86.350 108.800 129.980 109.100 ;
      RECT 130.380 110.240 146.850 110.540 ;
      RECT 131.080 110.840 132.150 111.140 ;
      RECT 83.550 111.440 132.080 111.740 ;
      RECT 86.350 121.160 131.180 121.460 ;
      RECT 129.750 123.300 131.880 123.600 ;
      RECT 132.280 123.300 147.550 123.600 ;
      RECT 131.850 123.900 133.280 124.200 ;
      RECT 83.550 124.500 133.980 124.800 ;
      RECT 0.320 141.500 86.650 141.800 ;
      RECT 91.400 141.500 130.050 141.800 ;
      RECT 3.070 142.100 76.850 142.400 ;
      RECT 86.350 142.100 88.200 142.400 ;
      RECT 118.020 142.100 127.250 142.400 ;
      RECT 44.200 142.700 44.800 143.000 ;
      RECT 52.540 142.700 83.850 143.000 ;
      RECT 86.350 142.700 109.380 143.000 ;
      RECT 81.450 143.300 103.940 143.600 ;
      RECT 86.350 151.070 148.220 151.370 ;
      RECT 44.200 151.250 44.800 151.550 ;
      RECT 86.350 151.670 161.070 151.970 ;
      RECT 3.580 152.340 86.650 152.640 ;
      RECT 129.750 152.510 161.770 152.810 ;
      RECT 146.550 153.110 162.470 153.410 ;
      RECT 147.250 153.710 163.170 154.010 ;
      RECT 129.750 154.410 148.920 154.710 ;
      RECT 149.170 154.410 149.770 154.710 ;
      RECT 76.550 155.010 150.320 155.310 ;
      RECT 81.300 160.020 81.900 160.320 ;
      RECT 76.400 160.620 77.000 160.920 ;
    LAYER Metal5 ;
      RECT 1.910 0.030 85.850 85.850 ;
      RECT 90.670 0.030 136.540 47.780 ;
      RECT 86.350 88.410 86.650 169.970 ;
      RECT 83.390 88.860 84.010 89.660 ;
      RECT 83.550 89.660 83.850 169.970 ;
      RECT 81.290 92.500 81.910 93.300 ;
      RECT 81.450 93.300 81.750 160.320 ;
      RECT 129.750 98.460 130.050 169.970 ;
      RECT 126.950 99.660 127.250 142.400 ;
      RECT 146.550 110.240 146.850 169.970 ;
      RECT 131.850 110.840 132.150 169.970 ;
      RECT 147.250 123.300 147.550 154.010 ;
      RECT 76.550 142.100 76.850 160.920 ;
      RECT 44.350 142.700 44.650 169.970 ;
      RECT 149.320 154.410 149.620 169.970 ;
    LAYER TopMetal1 ;
      RECT 2.450 2.450 85.310 85.310 ;
      RECT 91.210 2.450 136.000 47.240 ;
      RECT 91.210 47.240 93.210 91.900 ;
      RECT 82.700 85.310 84.700 90.260 ;
      RECT 80.600 91.900 93.210 93.900 ;
  END
END frontend

END LIBRARY
