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
  SIZE 209.390 BY 160.000 ;
  PIN VIN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 88.860 159.000 89.160 160.000 ;
    END
  END VIN
  PIN IBIAS
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 206.680 159.000 206.980 160.000 ;
    END
  END IBIAS
  PIN RST
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 92.360 159.000 92.660 160.000 ;
    END
  END RST
  PIN VRST
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 80.460 159.000 80.760 160.000 ;
    END
  END VRST
  PIN VOUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 65.060 159.000 65.360 160.000 ;
    END
  END VOUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal5 ;
        RECT 97.960 159.000 98.260 160.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal5 ;
        RECT 68.560 159.000 68.860 160.000 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.030 87.730 0.910 ;
      RECT 88.790 0.030 105.750 0.910 ;
      RECT 106.810 0.030 154.470 0.910 ;
      RECT 0.030 0.910 0.910 86.850 ;
      RECT 86.850 0.910 87.730 86.850 ;
      RECT 88.790 0.910 89.670 16.110 ;
      RECT 104.870 0.910 105.750 16.110 ;
      RECT 106.810 0.910 107.690 2.090 ;
      RECT 153.590 0.910 154.470 2.090 ;
      RECT 109.770 1.690 110.230 2.390 ;
      RECT 106.810 2.090 109.370 2.390 ;
      RECT 110.630 2.090 111.950 2.390 ;
      RECT 112.350 2.090 113.670 2.390 ;
      RECT 114.070 2.090 115.390 2.390 ;
      RECT 115.790 2.090 117.110 2.390 ;
      RECT 117.510 2.090 118.830 2.390 ;
      RECT 119.230 2.090 120.550 2.390 ;
      RECT 120.950 2.090 122.270 2.390 ;
      RECT 122.670 2.090 123.990 2.390 ;
      RECT 124.390 2.090 125.710 2.390 ;
      RECT 126.110 2.090 127.430 2.390 ;
      RECT 127.830 2.090 129.150 2.390 ;
      RECT 129.550 2.090 130.870 2.390 ;
      RECT 131.270 2.090 132.590 2.390 ;
      RECT 132.990 2.090 134.310 2.390 ;
      RECT 134.710 2.090 136.030 2.390 ;
      RECT 136.430 2.090 137.750 2.390 ;
      RECT 138.150 2.090 139.470 2.390 ;
      RECT 139.870 2.090 141.190 2.390 ;
      RECT 141.590 2.090 142.910 2.390 ;
      RECT 143.310 2.090 144.630 2.390 ;
      RECT 145.030 2.090 146.350 2.390 ;
      RECT 146.750 2.090 148.070 2.390 ;
      RECT 148.470 2.090 149.790 2.390 ;
      RECT 150.190 2.090 151.510 2.390 ;
      RECT 151.910 2.090 154.470 2.390 ;
      RECT 106.810 2.390 107.690 42.560 ;
      RECT 153.590 2.390 154.470 42.560 ;
      RECT 88.790 16.110 105.750 16.990 ;
      RECT 106.810 42.560 109.370 42.860 ;
      RECT 109.770 42.560 111.090 42.860 ;
      RECT 111.490 42.560 112.810 42.860 ;
      RECT 113.210 42.560 114.530 42.860 ;
      RECT 114.930 42.560 116.250 42.860 ;
      RECT 116.650 42.560 117.970 42.860 ;
      RECT 118.370 42.560 119.690 42.860 ;
      RECT 120.090 42.560 121.410 42.860 ;
      RECT 121.810 42.560 123.130 42.860 ;
      RECT 123.530 42.560 124.850 42.860 ;
      RECT 125.250 42.560 126.570 42.860 ;
      RECT 126.970 42.560 128.290 42.860 ;
      RECT 128.690 42.560 130.010 42.860 ;
      RECT 130.410 42.560 131.730 42.860 ;
      RECT 132.130 42.560 133.450 42.860 ;
      RECT 133.850 42.560 135.170 42.860 ;
      RECT 135.570 42.560 136.890 42.860 ;
      RECT 137.290 42.560 138.610 42.860 ;
      RECT 139.010 42.560 140.330 42.860 ;
      RECT 140.730 42.560 142.050 42.860 ;
      RECT 142.450 42.560 143.770 42.860 ;
      RECT 144.170 42.560 145.490 42.860 ;
      RECT 145.890 42.560 147.210 42.860 ;
      RECT 147.610 42.560 148.930 42.860 ;
      RECT 149.330 42.560 150.650 42.860 ;
      RECT 151.050 42.560 151.510 43.260 ;
      RECT 151.910 42.560 154.470 42.860 ;
      RECT 106.810 42.860 107.690 44.040 ;
      RECT 153.590 42.860 154.470 44.040 ;
      RECT 106.810 44.040 154.470 44.920 ;
      RECT 0.030 86.850 87.730 87.730 ;
      RECT 0.030 95.930 37.830 96.810 ;
      RECT 38.890 95.930 56.290 96.810 ;
      RECT 57.350 95.930 70.670 96.810 ;
      RECT 71.730 95.930 95.830 96.810 ;
      RECT 96.890 95.930 108.680 96.810 ;
      RECT 0.030 96.810 0.910 98.010 ;
      RECT 36.950 96.810 37.830 98.010 ;
      RECT 38.890 96.810 39.770 98.010 ;
      RECT 55.410 96.810 56.290 98.010 ;
      RECT 57.350 96.810 58.230 98.010 ;
      RECT 69.790 96.810 70.670 98.010 ;
      RECT 71.730 96.810 72.610 112.470 ;
      RECT 94.950 96.810 95.830 112.470 ;
      RECT 96.890 96.810 97.770 114.310 ;
      RECT 107.800 96.810 108.680 114.310 ;
      RECT 3.490 97.610 4.450 98.270 ;
      RECT 42.350 97.610 43.310 98.270 ;
      RECT 51.870 97.610 52.830 98.270 ;
      RECT 60.810 97.610 61.770 98.270 ;
      RECT 99.405 97.750 104.900 98.350 ;
      RECT 0.030 98.010 3.090 98.270 ;
      RECT 4.850 98.010 7.170 98.270 ;
      RECT 7.570 98.010 9.890 98.270 ;
      RECT 10.290 98.010 12.610 98.270 ;
      RECT 13.010 98.010 15.330 98.270 ;
      RECT 15.730 98.010 18.050 98.270 ;
      RECT 18.450 98.010 20.770 98.270 ;
      RECT 21.170 98.010 23.490 98.270 ;
      RECT 23.890 98.010 26.210 98.270 ;
      RECT 26.610 98.010 28.930 98.270 ;
      RECT 29.330 98.010 31.650 98.270 ;
      RECT 32.050 98.010 34.370 98.270 ;
      RECT 34.770 98.010 37.830 98.270 ;
      RECT 38.890 98.010 41.950 98.270 ;
      RECT 43.710 98.010 46.030 98.270 ;
      RECT 46.430 98.010 48.750 98.270 ;
      RECT 49.150 98.010 51.470 98.270 ;
      RECT 53.230 98.010 56.290 98.270 ;
      RECT 57.350 98.010 60.410 98.270 ;
      RECT 62.170 98.010 64.490 98.270 ;
      RECT 64.890 98.010 67.210 98.270 ;
      RECT 67.610 98.010 70.670 98.270 ;
      RECT 0.030 98.270 0.910 127.870 ;
      RECT 36.950 98.270 37.830 127.870 ;
      RECT 38.890 98.270 39.770 111.990 ;
      RECT 55.410 98.270 56.290 111.990 ;
      RECT 57.350 98.270 58.230 111.990 ;
      RECT 69.790 98.270 70.670 111.990 ;
      RECT 99.570 98.350 99.870 99.890 ;
      RECT 100.080 98.350 100.380 99.890 ;
      RECT 100.780 98.350 101.080 99.890 ;
      RECT 101.990 98.350 102.290 99.890 ;
      RECT 102.500 98.350 102.800 99.890 ;
      RECT 74.250 98.450 92.050 99.050 ;
      RECT 101.290 98.990 101.590 99.890 ;
      RECT 74.410 99.050 74.710 101.190 ;
      RECT 78.790 99.050 79.090 101.190 ;
      RECT 84.570 99.050 84.870 101.190 ;
      RECT 88.950 99.050 89.250 101.190 ;
      RECT 79.490 99.690 79.790 101.190 ;
      RECT 99.640 99.890 99.800 101.290 ;
      RECT 100.150 99.890 100.310 101.290 ;
      RECT 100.850 99.890 101.010 101.390 ;
      RECT 101.360 99.890 101.520 101.390 ;
      RECT 102.060 99.890 102.220 101.290 ;
      RECT 102.570 99.890 102.730 101.290 ;
      RECT 83.870 100.290 84.170 101.190 ;
      RECT 74.480 101.190 74.640 109.090 ;
      RECT 78.860 101.190 79.020 109.090 ;
      RECT 79.560 101.190 79.720 109.190 ;
      RECT 83.940 101.190 84.100 109.190 ;
      RECT 84.640 101.190 84.800 109.090 ;
      RECT 89.020 101.190 89.180 109.090 ;
      RECT 99.640 101.290 100.310 101.850 ;
      RECT 102.060 101.290 102.730 101.850 ;
      RECT 101.005 101.590 101.365 101.850 ;
      RECT 101.035 101.850 101.335 102.670 ;
      RECT 99.405 104.310 105.600 104.910 ;
      RECT 99.570 104.910 99.870 106.450 ;
      RECT 100.080 104.910 100.380 106.450 ;
      RECT 100.780 104.910 101.080 106.450 ;
      RECT 101.990 104.910 102.290 106.450 ;
      RECT 102.500 104.910 102.800 106.450 ;
      RECT 101.290 105.550 101.590 106.450 ;
      RECT 99.640 106.450 99.800 109.350 ;
      RECT 100.150 106.450 100.310 109.350 ;
      RECT 100.850 106.450 101.010 109.450 ;
      RECT 101.360 106.450 101.520 109.450 ;
      RECT 102.060 106.450 102.220 109.350 ;
      RECT 102.570 106.450 102.730 109.350 ;
      RECT 74.480 109.090 79.020 109.650 ;
      RECT 84.640 109.090 89.180 109.650 ;
      RECT 99.640 109.350 100.310 109.910 ;
      RECT 102.060 109.350 102.730 109.910 ;
      RECT 80.000 109.390 83.660 109.650 ;
      RECT 81.680 109.650 81.980 110.470 ;
      RECT 101.005 109.650 101.365 109.910 ;
      RECT 101.035 109.910 101.335 110.730 ;
      RECT 38.890 111.990 41.950 112.250 ;
      RECT 42.350 111.990 44.670 112.250 ;
      RECT 45.070 111.990 47.390 112.250 ;
      RECT 47.790 111.990 50.110 112.250 ;
      RECT 50.510 111.990 52.830 112.250 ;
      RECT 53.230 111.990 56.290 112.250 ;
      RECT 57.350 111.990 60.410 112.250 ;
      RECT 60.810 111.990 63.130 112.250 ;
      RECT 63.530 111.990 65.850 112.250 ;
      RECT 66.250 111.990 67.210 112.650 ;
      RECT 67.610 111.990 70.670 112.250 ;
      RECT 38.890 112.250 39.770 113.450 ;
      RECT 55.410 112.250 56.290 113.450 ;
      RECT 57.350 112.250 58.230 113.450 ;
      RECT 69.790 112.250 70.670 113.450 ;
      RECT 71.730 112.470 95.830 113.350 ;
      RECT 105.850 112.820 106.450 113.420 ;
      RECT 38.890 113.450 56.290 114.330 ;
      RECT 57.350 113.450 70.670 114.330 ;
      RECT 96.890 114.310 108.680 115.190 ;
      RECT 71.730 114.410 82.320 115.290 ;
      RECT 71.730 115.290 72.610 124.830 ;
      RECT 81.440 115.290 82.320 124.830 ;
      RECT 73.545 116.230 78.540 116.830 ;
      RECT 73.710 116.830 74.010 118.970 ;
      RECT 74.220 116.830 74.520 118.970 ;
      RECT 76.130 116.830 76.430 118.970 ;
      RECT 76.640 116.830 76.940 118.970 ;
      RECT 74.920 117.470 75.220 118.970 ;
      RECT 75.430 118.070 75.730 118.970 ;
      RECT 73.780 118.970 73.940 120.370 ;
      RECT 74.290 118.970 74.450 120.370 ;
      RECT 74.990 118.970 75.150 120.470 ;
      RECT 75.500 118.970 75.660 120.470 ;
      RECT 76.200 118.970 76.360 120.370 ;
      RECT 76.710 118.970 76.870 120.370 ;
      RECT 73.780 120.370 74.450 120.930 ;
      RECT 76.200 120.370 76.870 120.930 ;
      RECT 75.145 120.670 75.505 120.930 ;
      RECT 75.175 120.930 75.475 121.750 ;
      RECT 78.790 123.340 79.390 123.940 ;
      RECT 71.730 124.830 82.320 125.710 ;
      RECT 71.730 126.770 84.220 127.650 ;
      RECT 71.730 127.650 72.610 136.810 ;
      RECT 83.340 127.650 84.220 136.810 ;
      RECT 0.030 127.870 3.090 128.130 ;
      RECT 3.490 127.870 5.810 128.130 ;
      RECT 6.210 127.870 8.530 128.130 ;
      RECT 8.930 127.870 11.250 128.130 ;
      RECT 11.650 127.870 13.970 128.130 ;
      RECT 14.370 127.870 16.690 128.130 ;
      RECT 17.090 127.870 19.410 128.130 ;
      RECT 19.810 127.870 22.130 128.130 ;
      RECT 22.530 127.870 24.850 128.130 ;
      RECT 25.250 127.870 27.570 128.130 ;
      RECT 27.970 127.870 30.290 128.130 ;
      RECT 30.690 127.870 33.010 128.130 ;
      RECT 33.410 127.870 34.370 128.530 ;
      RECT 34.770 127.870 37.830 128.130 ;
      RECT 0.030 128.130 0.910 129.330 ;
      RECT 36.950 128.130 37.830 129.330 ;
      RECT 74.245 129.290 80.440 129.890 ;
      RECT 0.030 129.330 37.830 130.210 ;
      RECT 74.410 129.890 74.710 132.030 ;
      RECT 74.920 129.890 75.220 132.030 ;
      RECT 76.830 129.890 77.130 132.030 ;
      RECT 77.340 129.890 77.640 132.030 ;
      RECT 75.620 130.530 75.920 132.030 ;
      RECT 76.130 131.130 76.430 132.030 ;
      RECT 74.480 132.030 74.640 133.430 ;
      RECT 74.990 132.030 75.150 133.430 ;
      RECT 75.690 132.030 75.850 133.530 ;
      RECT 76.200 132.030 76.360 133.530 ;
      RECT 76.900 132.030 77.060 133.430 ;
      RECT 77.410 132.030 77.570 133.430 ;
      RECT 74.480 133.430 75.150 133.990 ;
      RECT 76.900 133.430 77.570 133.990 ;
      RECT 75.845 133.730 76.205 133.990 ;
      RECT 75.875 133.990 76.175 134.810 ;
      RECT 71.730 136.810 84.220 137.690 ;
      RECT 90.400 147.550 209.360 148.430 ;
      RECT 90.400 148.430 91.280 158.090 ;
      RECT 208.480 148.430 209.360 158.090 ;
      RECT 0.200 148.920 88.220 149.800 ;
      RECT 0.200 149.800 1.080 151.170 ;
      RECT 6.380 149.800 8.440 151.170 ;
      RECT 13.740 149.800 15.800 155.510 ;
      RECT 21.100 149.800 23.160 155.510 ;
      RECT 28.460 149.800 30.520 155.510 ;
      RECT 35.820 149.800 37.880 155.510 ;
      RECT 43.180 149.800 45.240 155.510 ;
      RECT 50.540 149.800 52.600 155.510 ;
      RECT 57.900 149.800 59.960 155.510 ;
      RECT 65.260 149.800 67.320 155.510 ;
      RECT 72.620 149.800 74.680 155.510 ;
      RECT 79.980 149.800 82.040 151.170 ;
      RECT 87.340 149.800 88.220 151.170 ;
      RECT 92.920 150.070 206.280 150.670 ;
      RECT 93.080 150.670 93.380 152.810 ;
      RECT 103.460 150.670 103.760 152.810 ;
      RECT 104.160 150.670 104.460 152.810 ;
      RECT 115.240 150.670 115.540 152.810 ;
      RECT 126.320 150.670 126.620 152.810 ;
      RECT 137.400 150.670 137.700 152.810 ;
      RECT 148.480 150.670 148.780 152.810 ;
      RECT 159.560 150.670 159.860 152.810 ;
      RECT 170.640 150.670 170.940 152.810 ;
      RECT 181.720 150.670 182.020 152.810 ;
      RECT 192.800 150.670 193.100 152.810 ;
      RECT 203.180 150.670 203.480 152.810 ;
      RECT 0.200 151.170 8.440 153.680 ;
      RECT 10.115 151.170 12.065 151.410 ;
      RECT 17.475 151.170 19.425 151.410 ;
      RECT 24.835 151.170 26.785 151.410 ;
      RECT 32.195 151.170 34.145 151.410 ;
      RECT 39.555 151.170 41.505 151.410 ;
      RECT 46.915 151.170 48.865 151.410 ;
      RECT 54.275 151.170 56.225 151.410 ;
      RECT 61.635 151.170 63.585 151.410 ;
      RECT 68.995 151.170 70.945 151.410 ;
      RECT 76.355 151.170 78.305 151.410 ;
      RECT 79.980 151.170 88.220 153.680 ;
      RECT 114.540 151.310 114.840 152.810 ;
      RECT 136.700 151.310 137.000 152.810 ;
      RECT 169.940 151.310 170.240 152.810 ;
      RECT 192.100 151.310 192.400 152.810 ;
      RECT 10.740 151.645 11.440 153.200 ;
      RECT 18.100 151.645 18.800 153.200 ;
      RECT 25.460 151.645 26.160 153.200 ;
      RECT 32.820 151.645 33.520 153.200 ;
      RECT 40.180 151.645 40.880 153.200 ;
      RECT 47.540 151.645 48.240 153.200 ;
      RECT 54.900 151.645 55.600 153.200 ;
      RECT 62.260 151.645 62.960 153.200 ;
      RECT 69.620 151.645 70.320 153.200 ;
      RECT 76.980 151.645 77.680 153.200 ;
      RECT 125.620 151.910 125.920 152.810 ;
      RECT 147.780 151.910 148.080 152.810 ;
      RECT 158.860 151.910 159.160 152.810 ;
      RECT 181.020 151.910 181.320 152.810 ;
      RECT 93.150 152.810 93.310 154.710 ;
      RECT 103.530 152.810 103.690 154.710 ;
      RECT 104.230 152.810 104.390 154.810 ;
      RECT 114.610 152.810 114.770 154.810 ;
      RECT 115.310 152.810 115.470 154.810 ;
      RECT 125.690 152.810 125.850 154.810 ;
      RECT 126.390 152.810 126.550 154.810 ;
      RECT 136.770 152.810 136.930 154.810 ;
      RECT 137.470 152.810 137.630 154.810 ;
      RECT 147.850 152.810 148.010 154.810 ;
      RECT 148.550 152.810 148.710 154.810 ;
      RECT 158.930 152.810 159.090 154.810 ;
      RECT 159.630 152.810 159.790 154.810 ;
      RECT 170.010 152.810 170.170 154.810 ;
      RECT 170.710 152.810 170.870 154.810 ;
      RECT 181.090 152.810 181.250 154.810 ;
      RECT 181.790 152.810 181.950 154.810 ;
      RECT 192.170 152.810 192.330 154.810 ;
      RECT 192.870 152.810 193.030 154.710 ;
      RECT 203.250 152.810 203.410 154.710 ;
      RECT 10.165 153.440 12.015 153.680 ;
      RECT 17.525 153.440 19.375 153.680 ;
      RECT 24.885 153.440 26.735 153.680 ;
      RECT 32.245 153.440 34.095 153.680 ;
      RECT 39.605 153.440 41.455 153.680 ;
      RECT 46.965 153.440 48.815 153.680 ;
      RECT 54.325 153.440 56.175 153.680 ;
      RECT 61.685 153.440 63.535 153.680 ;
      RECT 69.045 153.440 70.895 153.680 ;
      RECT 76.405 153.440 78.255 153.680 ;
      RECT 0.200 153.680 1.080 155.510 ;
      RECT 6.380 153.680 8.440 155.510 ;
      RECT 79.980 153.680 82.040 155.510 ;
      RECT 87.340 153.680 88.220 155.510 ;
      RECT 93.150 154.710 103.690 155.270 ;
      RECT 192.870 154.710 203.410 155.270 ;
      RECT 104.610 155.010 114.390 155.270 ;
      RECT 115.690 155.010 125.470 155.270 ;
      RECT 126.770 155.010 136.550 155.270 ;
      RECT 137.850 155.010 147.630 155.270 ;
      RECT 148.930 155.010 158.710 155.270 ;
      RECT 160.010 155.010 169.790 155.270 ;
      RECT 171.090 155.010 180.870 155.270 ;
      RECT 182.170 155.010 191.950 155.270 ;
      RECT 109.350 155.270 109.650 156.090 ;
      RECT 120.430 155.270 120.730 156.090 ;
      RECT 131.510 155.270 131.810 156.090 ;
      RECT 142.590 155.270 142.890 156.090 ;
      RECT 153.670 155.270 153.970 156.090 ;
      RECT 164.750 155.270 165.050 156.090 ;
      RECT 175.830 155.270 176.130 156.090 ;
      RECT 186.910 155.270 187.210 156.090 ;
      RECT 0.200 155.510 88.220 156.390 ;
      RECT 90.400 158.090 209.360 158.970 ;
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
      RECT 91.070 0.270 91.470 0.670 ;
      RECT 92.070 0.270 92.470 0.670 ;
      RECT 93.070 0.270 93.470 0.670 ;
      RECT 94.070 0.270 94.470 0.670 ;
      RECT 95.070 0.270 95.470 0.670 ;
      RECT 96.070 0.270 96.470 0.670 ;
      RECT 97.070 0.270 97.470 0.670 ;
      RECT 98.070 0.270 98.470 0.670 ;
      RECT 99.070 0.270 99.470 0.670 ;
      RECT 100.070 0.270 100.470 0.670 ;
      RECT 101.070 0.270 101.470 0.670 ;
      RECT 102.070 0.270 102.470 0.670 ;
      RECT 103.070 0.270 103.470 0.670 ;
      RECT 109.850 1.840 110.150 88.760 ;
      RECT 89.080 16.350 89.380 88.760 ;
      RECT 151.130 42.710 151.430 88.760 ;
      RECT 107.100 44.280 107.400 88.760 ;
      RECT 0.320 87.090 0.620 88.760 ;
      RECT 91.000 96.170 91.400 96.570 ;
      RECT 104.550 96.170 104.950 96.570 ;
      RECT 3.820 97.740 4.120 138.720 ;
      RECT 42.680 97.740 42.980 138.720 ;
      RECT 52.200 97.740 52.500 138.720 ;
      RECT 61.140 97.740 61.440 138.720 ;
      RECT 104.550 97.850 104.950 98.250 ;
      RECT 91.700 98.550 92.100 98.950 ;
      RECT 99.570 98.990 107.000 99.290 ;
      RECT 74.410 99.690 93.450 99.990 ;
      RECT 74.410 100.290 94.150 100.590 ;
      RECT 99.570 102.370 106.300 102.670 ;
      RECT 105.250 104.410 105.650 104.810 ;
      RECT 99.570 105.550 107.000 105.850 ;
      RECT 74.410 110.170 92.750 110.470 ;
      RECT 99.570 110.430 106.300 110.730 ;
      RECT 66.580 112.120 66.880 138.720 ;
      RECT 105.950 112.920 106.350 113.320 ;
      RECT 39.180 113.690 39.480 138.720 ;
      RECT 57.640 113.690 57.940 138.720 ;
      RECT 78.190 114.650 78.590 115.050 ;
      RECT 78.190 116.330 78.590 116.730 ;
      RECT 73.710 117.470 79.940 117.770 ;
      RECT 73.710 118.070 80.640 118.370 ;
      RECT 73.710 121.450 79.240 121.750 ;
      RECT 78.890 123.440 79.290 123.840 ;
      RECT 79.390 127.010 79.790 127.410 ;
      RECT 33.740 128.000 34.040 138.720 ;
      RECT 80.090 129.390 80.490 129.790 ;
      RECT 0.320 129.570 0.620 138.720 ;
      RECT 74.410 130.530 81.840 130.830 ;
      RECT 74.410 131.130 82.540 131.430 ;
      RECT 74.410 134.510 81.140 134.810 ;
      RECT 40.380 147.520 40.680 151.170 ;
      RECT 47.740 147.520 48.040 151.170 ;
      RECT 89.020 147.520 89.320 157.790 ;
      RECT 205.230 147.790 205.630 148.190 ;
      RECT 10.940 148.120 11.240 151.170 ;
      RECT 18.300 148.120 18.600 151.170 ;
      RECT 25.660 148.120 25.960 151.170 ;
      RECT 33.020 148.120 33.320 151.170 ;
      RECT 55.100 148.120 55.400 151.170 ;
      RECT 62.460 148.120 62.760 151.170 ;
      RECT 69.820 148.120 70.120 151.170 ;
      RECT 77.180 148.120 77.480 151.170 ;
      RECT 3.530 149.160 3.930 149.560 ;
      RECT 205.930 150.170 206.330 150.570 ;
      RECT 10.740 151.170 11.440 151.410 ;
      RECT 18.100 151.170 18.800 151.410 ;
      RECT 25.460 151.170 26.160 151.410 ;
      RECT 32.820 151.170 33.520 151.410 ;
      RECT 40.180 151.170 40.880 151.410 ;
      RECT 47.540 151.170 48.240 151.410 ;
      RECT 54.900 151.170 55.600 151.410 ;
      RECT 62.260 151.170 62.960 151.410 ;
      RECT 69.620 151.170 70.320 151.410 ;
      RECT 76.980 151.170 77.680 151.410 ;
      RECT 93.080 151.310 206.980 151.610 ;
      RECT 2.805 151.645 4.655 153.200 ;
      RECT 7.560 151.645 80.860 153.200 ;
      RECT 83.765 151.645 85.615 153.200 ;
      RECT 93.080 151.910 207.680 152.210 ;
      RECT 10.740 153.440 11.440 153.680 ;
      RECT 18.100 153.440 18.800 153.680 ;
      RECT 25.460 153.440 26.160 153.680 ;
      RECT 32.820 153.440 33.520 153.680 ;
      RECT 40.180 153.440 40.880 153.680 ;
      RECT 47.540 153.440 48.240 153.680 ;
      RECT 54.900 153.440 55.600 153.680 ;
      RECT 62.260 153.440 62.960 153.680 ;
      RECT 69.620 153.440 70.320 153.680 ;
      RECT 76.980 153.440 77.680 153.680 ;
      RECT 10.940 153.680 11.240 157.190 ;
      RECT 18.300 153.680 18.600 157.190 ;
      RECT 25.660 153.680 25.960 157.190 ;
      RECT 33.020 153.680 33.320 157.190 ;
      RECT 40.380 153.680 40.680 157.790 ;
      RECT 47.740 153.680 48.040 157.790 ;
      RECT 55.100 153.680 55.400 157.190 ;
      RECT 62.460 153.680 62.760 157.190 ;
      RECT 69.820 153.680 70.120 157.190 ;
      RECT 77.180 153.680 77.480 157.190 ;
      RECT 93.080 155.790 206.980 156.090 ;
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
      RECT 91.070 0.270 91.470 0.670 ;
      RECT 92.070 0.270 92.470 0.670 ;
      RECT 93.070 0.270 93.470 0.670 ;
      RECT 94.070 0.270 94.470 0.670 ;
      RECT 95.070 0.270 95.470 0.670 ;
      RECT 96.070 0.270 96.470 0.670 ;
      RECT 97.070 0.270 97.470 0.670 ;
      RECT 98.070 0.270 98.470 0.670 ;
      RECT 99.070 0.270 99.470 0.670 ;
      RECT 100.070 0.270 100.470 0.670 ;
      RECT 101.070 0.270 101.470 0.670 ;
      RECT 102.070 0.270 102.470 0.670 ;
      RECT 103.070 0.270 103.470 0.670 ;
      RECT 0.320 88.360 0.620 92.560 ;
      RECT 89.080 88.360 89.380 92.560 ;
      RECT 107.100 88.360 107.400 92.560 ;
      RECT 109.850 88.360 110.150 92.560 ;
      RECT 151.130 88.360 151.430 92.560 ;
      RECT 91.050 96.170 91.350 110.470 ;
      RECT 104.600 96.170 104.900 110.730 ;
      RECT 105.300 97.610 105.600 110.730 ;
      RECT 106.000 97.610 106.300 113.320 ;
      RECT 106.700 97.610 107.000 110.730 ;
      RECT 91.750 98.310 92.050 110.470 ;
      RECT 92.450 98.310 92.750 110.470 ;
      RECT 93.150 98.310 93.450 110.470 ;
      RECT 93.850 98.310 94.150 110.470 ;
      RECT 78.240 114.650 78.540 121.750 ;
      RECT 78.940 116.090 79.240 123.840 ;
      RECT 79.640 116.090 79.940 121.750 ;
      RECT 80.340 116.090 80.640 121.750 ;
      RECT 79.440 127.010 79.740 134.810 ;
      RECT 80.140 129.150 80.440 134.810 ;
      RECT 80.840 129.150 81.140 134.810 ;
      RECT 81.540 129.150 81.840 134.810 ;
      RECT 82.240 129.150 82.540 134.810 ;
      RECT 0.320 138.320 0.620 146.520 ;
      RECT 3.820 138.320 4.120 146.520 ;
      RECT 33.740 138.320 34.040 146.520 ;
      RECT 39.180 138.320 39.480 146.520 ;
      RECT 42.680 138.320 42.980 146.520 ;
      RECT 52.200 138.320 52.500 146.520 ;
      RECT 57.640 138.320 57.940 146.520 ;
      RECT 61.140 138.320 61.440 146.520 ;
      RECT 66.580 138.320 66.880 146.520 ;
      RECT 0.200 147.520 89.370 147.820 ;
      RECT 205.280 147.790 205.580 156.090 ;
      RECT 0.200 148.120 89.370 148.420 ;
      RECT 3.530 149.160 3.930 149.560 ;
      RECT 205.980 149.930 206.280 156.090 ;
      RECT 206.680 149.930 206.980 156.090 ;
      RECT 207.380 149.930 207.680 156.090 ;
      RECT 0.200 156.890 89.370 157.190 ;
      RECT 0.200 157.490 89.370 157.790 ;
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
      RECT 91.070 0.270 91.470 0.670 ;
      RECT 92.070 0.270 92.470 0.670 ;
      RECT 93.070 0.270 93.470 0.670 ;
      RECT 94.070 0.270 94.470 0.670 ;
      RECT 95.070 0.270 95.470 0.670 ;
      RECT 96.070 0.270 96.470 0.670 ;
      RECT 97.070 0.270 97.470 0.670 ;
      RECT 98.070 0.270 98.470 0.670 ;
      RECT 99.070 0.270 99.470 0.670 ;
      RECT 100.070 0.270 100.470 0.670 ;
      RECT 101.070 0.270 101.470 0.670 ;
      RECT 102.070 0.270 102.470 0.670 ;
      RECT 103.070 0.270 103.470 0.670 ;
      RECT 0.320 88.410 68.860 88.710 ;
      RECT 88.160 88.410 110.150 88.710 ;
      RECT 68.560 89.010 89.380 89.310 ;
      RECT 68.560 89.610 107.400 89.910 ;
      RECT 88.860 90.210 151.430 90.510 ;
      RECT 68.560 96.320 91.350 96.620 ;
      RECT 68.560 96.920 104.900 97.220 ;
      RECT 97.960 97.760 105.600 98.060 ;
      RECT 92.360 98.360 106.300 98.660 ;
      RECT 93.760 98.960 107.000 99.260 ;
      RECT 72.060 99.060 92.750 99.360 ;
      RECT 91.750 99.660 98.260 99.960 ;
      RECT 79.760 100.260 93.450 100.560 ;
      RECT 65.060 100.860 94.150 101.160 ;
      RECT 68.560 114.800 78.540 115.100 ;
      RECT 78.940 116.240 92.660 116.540 ;
      RECT 79.640 116.840 80.760 117.140 ;
      RECT 65.060 117.440 80.640 117.740 ;
      RECT 68.560 127.160 79.740 127.460 ;
      RECT 80.140 129.300 98.260 129.600 ;
      RECT 80.840 129.900 94.060 130.200 ;
      RECT 80.460 130.500 81.840 130.800 ;
      RECT 65.060 131.100 82.540 131.400 ;
      RECT 0.320 138.370 68.860 138.670 ;
      RECT 3.820 138.970 65.360 139.270 ;
      RECT 66.580 138.970 80.060 139.270 ;
      RECT 42.680 139.570 98.260 139.870 ;
      RECT 52.200 140.170 72.360 140.470 ;
      RECT 88.710 148.120 89.310 148.420 ;
      RECT 3.580 149.210 68.860 149.510 ;
      RECT 68.560 150.040 205.580 150.340 ;
      RECT 206.530 150.080 207.130 150.380 ;
      RECT 97.960 150.680 206.280 150.980 ;
      RECT 88.160 151.280 207.680 151.580 ;
      RECT 71.910 156.890 72.510 157.190 ;
      RECT 88.010 157.490 88.610 157.790 ;
    LAYER Metal5 ;
      RECT 1.910 0.030 85.850 85.850 ;
      RECT 90.670 0.030 103.870 15.110 ;
      RECT 68.560 88.410 68.860 159.000 ;
      RECT 88.160 88.410 88.460 157.790 ;
      RECT 64.900 88.860 65.520 89.660 ;
      RECT 65.060 89.660 65.360 159.000 ;
      RECT 88.860 90.210 89.160 159.000 ;
      RECT 71.900 92.500 72.520 93.300 ;
      RECT 72.060 93.300 72.360 157.190 ;
      RECT 97.960 97.760 98.260 159.000 ;
      RECT 92.360 98.360 92.660 159.000 ;
      RECT 93.760 98.960 94.060 130.200 ;
      RECT 79.760 100.260 80.060 139.270 ;
      RECT 80.460 116.840 80.760 159.000 ;
      RECT 206.680 150.080 206.980 159.000 ;
    LAYER TopMetal1 ;
      RECT 2.450 2.450 85.310 85.310 ;
      RECT 91.210 2.450 103.330 14.570 ;
      RECT 91.210 14.570 93.210 91.900 ;
      RECT 64.210 85.310 66.210 90.260 ;
      RECT 71.210 91.900 93.210 93.900 ;
  END
END frontend

END LIBRARY
