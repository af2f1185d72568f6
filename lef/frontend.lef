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
  SIZE 194.390 BY 158.200 ;
  PIN VIN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 88.510 157.200 88.810 158.200 ;
    END
  END VIN
  PIN IBIAS
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 191.680 157.200 191.980 158.200 ;
    END
  END IBIAS
  PIN RST
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 92.710 157.200 93.010 158.200 ;
    END
  END RST
  PIN VRST
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 82.210 157.200 82.510 158.200 ;
    END
  END VRST
  PIN VOUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 65.410 157.200 65.710 158.200 ;
    END
  END VOUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal5 ;
        RECT 95.510 157.200 95.810 158.200 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal5 ;
        RECT 67.510 157.200 67.810 158.200 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.030 87.730 0.910 ;
      RECT 88.790 0.030 103.850 0.910 ;
      RECT 104.910 0.030 152.570 0.910 ;
      RECT 0.030 0.910 0.910 86.850 ;
      RECT 86.850 0.910 87.730 86.850 ;
      RECT 88.790 0.910 89.670 14.210 ;
      RECT 102.970 0.910 103.850 14.210 ;
      RECT 104.910 0.910 105.790 2.090 ;
      RECT 151.690 0.910 152.570 2.090 ;
      RECT 107.870 1.690 108.330 2.390 ;
      RECT 104.910 2.090 107.470 2.390 ;
      RECT 108.730 2.090 110.050 2.390 ;
      RECT 110.450 2.090 111.770 2.390 ;
      RECT 112.170 2.090 113.490 2.390 ;
      RECT 113.890 2.090 115.210 2.390 ;
      RECT 115.610 2.090 116.930 2.390 ;
      RECT 117.330 2.090 118.650 2.390 ;
      RECT 119.050 2.090 120.370 2.390 ;
      RECT 120.770 2.090 122.090 2.390 ;
      RECT 122.490 2.090 123.810 2.390 ;
      RECT 124.210 2.090 125.530 2.390 ;
      RECT 125.930 2.090 127.250 2.390 ;
      RECT 127.650 2.090 128.970 2.390 ;
      RECT 129.370 2.090 130.690 2.390 ;
      RECT 131.090 2.090 132.410 2.390 ;
      RECT 132.810 2.090 134.130 2.390 ;
      RECT 134.530 2.090 135.850 2.390 ;
      RECT 136.250 2.090 137.570 2.390 ;
      RECT 137.970 2.090 139.290 2.390 ;
      RECT 139.690 2.090 141.010 2.390 ;
      RECT 141.410 2.090 142.730 2.390 ;
      RECT 143.130 2.090 144.450 2.390 ;
      RECT 144.850 2.090 146.170 2.390 ;
      RECT 146.570 2.090 147.890 2.390 ;
      RECT 148.290 2.090 149.610 2.390 ;
      RECT 150.010 2.090 152.570 2.390 ;
      RECT 104.910 2.390 105.790 42.560 ;
      RECT 151.690 2.390 152.570 42.560 ;
      RECT 88.790 14.210 103.850 15.090 ;
      RECT 104.910 42.560 107.470 42.860 ;
      RECT 107.870 42.560 109.190 42.860 ;
      RECT 109.590 42.560 110.910 42.860 ;
      RECT 111.310 42.560 112.630 42.860 ;
      RECT 113.030 42.560 114.350 42.860 ;
      RECT 114.750 42.560 116.070 42.860 ;
      RECT 116.470 42.560 117.790 42.860 ;
      RECT 118.190 42.560 119.510 42.860 ;
      RECT 119.910 42.560 121.230 42.860 ;
      RECT 121.630 42.560 122.950 42.860 ;
      RECT 123.350 42.560 124.670 42.860 ;
      RECT 125.070 42.560 126.390 42.860 ;
      RECT 126.790 42.560 128.110 42.860 ;
      RECT 128.510 42.560 129.830 42.860 ;
      RECT 130.230 42.560 131.550 42.860 ;
      RECT 131.950 42.560 133.270 42.860 ;
      RECT 133.670 42.560 134.990 42.860 ;
      RECT 135.390 42.560 136.710 42.860 ;
      RECT 137.110 42.560 138.430 42.860 ;
      RECT 138.830 42.560 140.150 42.860 ;
      RECT 140.550 42.560 141.870 42.860 ;
      RECT 142.270 42.560 143.590 42.860 ;
      RECT 143.990 42.560 145.310 42.860 ;
      RECT 145.710 42.560 147.030 42.860 ;
      RECT 147.430 42.560 148.750 42.860 ;
      RECT 149.150 42.560 149.610 43.260 ;
      RECT 150.010 42.560 152.570 42.860 ;
      RECT 104.910 42.860 105.790 44.040 ;
      RECT 151.690 42.860 152.570 44.040 ;
      RECT 104.910 44.040 152.570 44.920 ;
      RECT 0.030 86.850 87.730 87.730 ;
      RECT 0.030 95.930 37.830 96.810 ;
      RECT 38.890 95.930 57.650 96.810 ;
      RECT 58.710 95.930 72.030 96.810 ;
      RECT 73.090 95.930 94.490 96.810 ;
      RECT 95.550 95.930 107.340 96.810 ;
      RECT 0.030 96.810 0.910 98.010 ;
      RECT 36.950 96.810 37.830 98.010 ;
      RECT 38.890 96.810 39.770 98.010 ;
      RECT 56.770 96.810 57.650 98.010 ;
      RECT 58.710 96.810 59.590 98.010 ;
      RECT 71.150 96.810 72.030 98.010 ;
      RECT 73.090 96.810 73.970 110.670 ;
      RECT 93.610 96.810 94.490 110.670 ;
      RECT 95.550 96.810 96.430 114.310 ;
      RECT 106.460 96.810 107.340 114.310 ;
      RECT 3.490 97.610 4.450 98.270 ;
      RECT 42.350 97.610 43.310 98.270 ;
      RECT 62.170 97.610 63.130 98.270 ;
      RECT 98.065 97.750 103.560 98.350 ;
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
      RECT 51.870 98.010 54.190 98.270 ;
      RECT 54.590 98.010 57.650 98.270 ;
      RECT 58.710 98.010 61.770 98.270 ;
      RECT 63.530 98.010 65.850 98.270 ;
      RECT 66.250 98.010 68.570 98.270 ;
      RECT 68.970 98.010 72.030 98.270 ;
      RECT 0.030 98.270 0.910 127.870 ;
      RECT 36.950 98.270 37.830 127.870 ;
      RECT 38.890 98.270 39.770 112.140 ;
      RECT 56.770 98.270 57.650 112.140 ;
      RECT 58.710 98.270 59.590 111.990 ;
      RECT 71.150 98.270 72.030 111.990 ;
      RECT 98.230 98.350 98.530 99.890 ;
      RECT 98.740 98.350 99.040 99.890 ;
      RECT 99.440 98.350 99.740 99.890 ;
      RECT 100.650 98.350 100.950 99.890 ;
      RECT 101.160 98.350 101.460 99.890 ;
      RECT 75.610 98.450 90.710 99.050 ;
      RECT 99.950 98.990 100.250 99.890 ;
      RECT 75.770 99.050 76.070 101.190 ;
      RECT 79.250 99.050 79.550 101.190 ;
      RECT 84.130 99.050 84.430 101.190 ;
      RECT 87.610 99.050 87.910 101.190 ;
      RECT 79.950 99.690 80.250 101.190 ;
      RECT 98.300 99.890 98.460 101.290 ;
      RECT 98.810 99.890 98.970 101.290 ;
      RECT 99.510 99.890 99.670 101.390 ;
      RECT 100.020 99.890 100.180 101.390 ;
      RECT 100.720 99.890 100.880 101.290 ;
      RECT 101.230 99.890 101.390 101.290 ;
      RECT 83.430 100.290 83.730 101.190 ;
      RECT 75.840 101.190 76.000 107.290 ;
      RECT 79.320 101.190 79.480 107.290 ;
      RECT 80.020 101.190 80.180 107.390 ;
      RECT 83.500 101.190 83.660 107.390 ;
      RECT 84.200 101.190 84.360 107.290 ;
      RECT 87.680 101.190 87.840 107.290 ;
      RECT 98.300 101.290 98.970 101.850 ;
      RECT 100.720 101.290 101.390 101.850 ;
      RECT 99.665 101.590 100.025 101.850 ;
      RECT 99.695 101.850 99.995 102.670 ;
      RECT 98.065 104.310 104.260 104.910 ;
      RECT 98.230 104.910 98.530 106.450 ;
      RECT 98.740 104.910 99.040 106.450 ;
      RECT 99.440 104.910 99.740 106.450 ;
      RECT 100.650 104.910 100.950 106.450 ;
      RECT 101.160 104.910 101.460 106.450 ;
      RECT 99.950 105.550 100.250 106.450 ;
      RECT 98.300 106.450 98.460 109.350 ;
      RECT 98.810 106.450 98.970 109.350 ;
      RECT 99.510 106.450 99.670 109.450 ;
      RECT 100.020 106.450 100.180 109.450 ;
      RECT 100.720 106.450 100.880 109.350 ;
      RECT 101.230 106.450 101.390 109.350 ;
      RECT 75.840 107.290 79.480 107.850 ;
      RECT 84.200 107.290 87.840 107.850 ;
      RECT 80.350 107.590 83.330 107.850 ;
      RECT 81.690 107.850 81.990 108.670 ;
      RECT 98.300 109.350 98.970 109.910 ;
      RECT 100.720 109.350 101.390 109.910 ;
      RECT 99.665 109.650 100.025 109.910 ;
      RECT 99.695 109.910 99.995 110.730 ;
      RECT 73.090 110.670 94.490 111.550 ;
      RECT 58.710 111.990 61.770 112.250 ;
      RECT 62.170 111.990 64.490 112.250 ;
      RECT 64.890 111.990 67.210 112.250 ;
      RECT 67.610 111.990 68.570 112.650 ;
      RECT 68.970 111.990 72.030 112.250 ;
      RECT 38.890 112.140 41.950 112.400 ;
      RECT 42.350 112.140 44.670 112.400 ;
      RECT 45.070 112.140 47.390 112.400 ;
      RECT 47.790 112.140 50.110 112.400 ;
      RECT 50.510 112.140 52.830 112.400 ;
      RECT 53.230 112.140 54.190 112.800 ;
      RECT 54.590 112.140 57.650 112.400 ;
      RECT 58.710 112.250 59.590 113.450 ;
      RECT 71.150 112.250 72.030 113.450 ;
      RECT 38.890 112.400 39.770 113.600 ;
      RECT 56.770 112.400 57.650 113.600 ;
      RECT 73.090 112.610 83.680 113.490 ;
      RECT 104.510 112.820 105.110 113.420 ;
      RECT 58.710 113.450 72.030 114.330 ;
      RECT 73.090 113.490 73.970 123.030 ;
      RECT 82.800 113.490 83.680 123.030 ;
      RECT 38.890 113.600 57.650 114.480 ;
      RECT 95.550 114.310 107.340 115.190 ;
      RECT 74.905 114.430 79.900 115.030 ;
      RECT 75.070 115.030 75.370 117.170 ;
      RECT 75.580 115.030 75.880 117.170 ;
      RECT 77.490 115.030 77.790 117.170 ;
      RECT 78.000 115.030 78.300 117.170 ;
      RECT 76.280 115.670 76.580 117.170 ;
      RECT 76.790 116.270 77.090 117.170 ;
      RECT 75.140 117.170 75.300 118.570 ;
      RECT 75.650 117.170 75.810 118.570 ;
      RECT 76.350 117.170 76.510 118.670 ;
      RECT 76.860 117.170 77.020 118.670 ;
      RECT 77.560 117.170 77.720 118.570 ;
      RECT 78.070 117.170 78.230 118.570 ;
      RECT 75.140 118.570 75.810 119.130 ;
      RECT 77.560 118.570 78.230 119.130 ;
      RECT 76.505 118.870 76.865 119.130 ;
      RECT 76.535 119.130 76.835 119.950 ;
      RECT 80.150 121.540 80.750 122.140 ;
      RECT 73.090 123.030 83.680 123.910 ;
      RECT 73.090 124.970 85.580 125.850 ;
      RECT 73.090 125.850 73.970 135.010 ;
      RECT 84.700 125.850 85.580 135.010 ;
      RECT 75.605 127.490 81.800 128.090 ;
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
      RECT 75.770 128.090 76.070 130.230 ;
      RECT 76.280 128.090 76.580 130.230 ;
      RECT 78.190 128.090 78.490 130.230 ;
      RECT 78.700 128.090 79.000 130.230 ;
      RECT 0.030 128.130 0.910 129.330 ;
      RECT 36.950 128.130 37.830 129.330 ;
      RECT 76.980 128.730 77.280 130.230 ;
      RECT 0.030 129.330 37.830 130.210 ;
      RECT 77.490 129.330 77.790 130.230 ;
      RECT 75.840 130.230 76.000 131.630 ;
      RECT 76.350 130.230 76.510 131.630 ;
      RECT 77.050 130.230 77.210 131.730 ;
      RECT 77.560 130.230 77.720 131.730 ;
      RECT 78.260 130.230 78.420 131.630 ;
      RECT 78.770 130.230 78.930 131.630 ;
      RECT 75.840 131.630 76.510 132.190 ;
      RECT 78.260 131.630 78.930 132.190 ;
      RECT 77.205 131.930 77.565 132.190 ;
      RECT 77.235 132.190 77.535 133.010 ;
      RECT 73.090 135.010 85.580 135.890 ;
      RECT 90.400 145.750 194.360 146.630 ;
      RECT 90.400 146.630 91.280 156.290 ;
      RECT 193.480 146.630 194.360 156.290 ;
      RECT 0.200 147.120 88.220 148.000 ;
      RECT 0.200 148.000 1.080 149.370 ;
      RECT 6.380 148.000 8.440 149.370 ;
      RECT 13.740 148.000 15.800 153.710 ;
      RECT 21.100 148.000 23.160 153.710 ;
      RECT 28.460 148.000 30.520 153.710 ;
      RECT 35.820 148.000 37.880 153.710 ;
      RECT 43.180 148.000 45.240 153.710 ;
      RECT 50.540 148.000 52.600 153.710 ;
      RECT 57.900 148.000 59.960 153.710 ;
      RECT 65.260 148.000 67.320 153.710 ;
      RECT 72.620 148.000 74.680 153.710 ;
      RECT 79.980 148.000 82.040 149.370 ;
      RECT 87.340 148.000 88.220 149.370 ;
      RECT 92.920 148.270 191.280 148.870 ;
      RECT 93.080 148.870 93.380 151.010 ;
      RECT 101.960 148.870 102.260 151.010 ;
      RECT 102.660 148.870 102.960 151.010 ;
      RECT 112.240 148.870 112.540 151.010 ;
      RECT 121.820 148.870 122.120 151.010 ;
      RECT 131.400 148.870 131.700 151.010 ;
      RECT 140.980 148.870 141.280 151.010 ;
      RECT 150.560 148.870 150.860 151.010 ;
      RECT 160.140 148.870 160.440 151.010 ;
      RECT 169.720 148.870 170.020 151.010 ;
      RECT 179.300 148.870 179.600 151.010 ;
      RECT 188.180 148.870 188.480 151.010 ;
      RECT 0.200 149.370 8.440 151.880 ;
      RECT 10.115 149.370 12.065 149.610 ;
      RECT 17.475 149.370 19.425 149.610 ;
      RECT 24.835 149.370 26.785 149.610 ;
      RECT 32.195 149.370 34.145 149.610 ;
      RECT 39.555 149.370 41.505 149.610 ;
      RECT 46.915 149.370 48.865 149.610 ;
      RECT 54.275 149.370 56.225 149.610 ;
      RECT 61.635 149.370 63.585 149.610 ;
      RECT 68.995 149.370 70.945 149.610 ;
      RECT 76.355 149.370 78.305 149.610 ;
      RECT 79.980 149.370 88.220 151.880 ;
      RECT 111.540 149.510 111.840 151.010 ;
      RECT 130.700 149.510 131.000 151.010 ;
      RECT 159.440 149.510 159.740 151.010 ;
      RECT 178.600 149.510 178.900 151.010 ;
      RECT 10.740 149.845 11.440 151.400 ;
      RECT 18.100 149.845 18.800 151.400 ;
      RECT 25.460 149.845 26.160 151.400 ;
      RECT 32.820 149.845 33.520 151.400 ;
      RECT 40.180 149.845 40.880 151.400 ;
      RECT 47.540 149.845 48.240 151.400 ;
      RECT 54.900 149.845 55.600 151.400 ;
      RECT 62.260 149.845 62.960 151.400 ;
      RECT 69.620 149.845 70.320 151.400 ;
      RECT 76.980 149.845 77.680 151.400 ;
      RECT 121.120 150.110 121.420 151.010 ;
      RECT 140.280 150.110 140.580 151.010 ;
      RECT 149.860 150.110 150.160 151.010 ;
      RECT 169.020 150.110 169.320 151.010 ;
      RECT 93.150 151.010 93.310 152.910 ;
      RECT 102.030 151.010 102.190 152.910 ;
      RECT 102.730 151.010 102.890 153.010 ;
      RECT 111.610 151.010 111.770 153.010 ;
      RECT 112.310 151.010 112.470 153.010 ;
      RECT 121.190 151.010 121.350 153.010 ;
      RECT 121.890 151.010 122.050 153.010 ;
      RECT 130.770 151.010 130.930 153.010 ;
      RECT 131.470 151.010 131.630 153.010 ;
      RECT 140.350 151.010 140.510 153.010 ;
      RECT 141.050 151.010 141.210 153.010 ;
      RECT 149.930 151.010 150.090 153.010 ;
      RECT 150.630 151.010 150.790 153.010 ;
      RECT 159.510 151.010 159.670 153.010 ;
      RECT 160.210 151.010 160.370 153.010 ;
      RECT 169.090 151.010 169.250 153.010 ;
      RECT 169.790 151.010 169.950 153.010 ;
      RECT 178.670 151.010 178.830 153.010 ;
      RECT 179.370 151.010 179.530 152.910 ;
      RECT 188.250 151.010 188.410 152.910 ;
      RECT 10.165 151.640 12.015 151.880 ;
      RECT 17.525 151.640 19.375 151.880 ;
      RECT 24.885 151.640 26.735 151.880 ;
      RECT 32.245 151.640 34.095 151.880 ;
      RECT 39.605 151.640 41.455 151.880 ;
      RECT 46.965 151.640 48.815 151.880 ;
      RECT 54.325 151.640 56.175 151.880 ;
      RECT 61.685 151.640 63.535 151.880 ;
      RECT 69.045 151.640 70.895 151.880 ;
      RECT 76.405 151.640 78.255 151.880 ;
      RECT 0.200 151.880 1.080 153.710 ;
      RECT 6.380 151.880 8.440 153.710 ;
      RECT 79.980 151.880 82.040 153.710 ;
      RECT 87.340 151.880 88.220 153.710 ;
      RECT 93.150 152.910 102.190 153.470 ;
      RECT 179.370 152.910 188.410 153.470 ;
      RECT 103.040 153.210 111.460 153.470 ;
      RECT 112.620 153.210 121.040 153.470 ;
      RECT 122.200 153.210 130.620 153.470 ;
      RECT 131.780 153.210 140.200 153.470 ;
      RECT 141.360 153.210 149.780 153.470 ;
      RECT 150.940 153.210 159.360 153.470 ;
      RECT 160.520 153.210 168.940 153.470 ;
      RECT 170.100 153.210 178.520 153.470 ;
      RECT 107.100 153.470 107.400 154.290 ;
      RECT 116.680 153.470 116.980 154.290 ;
      RECT 126.260 153.470 126.560 154.290 ;
      RECT 135.840 153.470 136.140 154.290 ;
      RECT 145.420 153.470 145.720 154.290 ;
      RECT 155.000 153.470 155.300 154.290 ;
      RECT 164.580 153.470 164.880 154.290 ;
      RECT 174.160 153.470 174.460 154.290 ;
      RECT 0.200 153.710 88.220 154.590 ;
      RECT 90.400 156.290 194.360 157.170 ;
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
      RECT 91.120 0.270 91.520 0.670 ;
      RECT 92.120 0.270 92.520 0.670 ;
      RECT 93.120 0.270 93.520 0.670 ;
      RECT 94.120 0.270 94.520 0.670 ;
      RECT 95.120 0.270 95.520 0.670 ;
      RECT 96.120 0.270 96.520 0.670 ;
      RECT 97.120 0.270 97.520 0.670 ;
      RECT 98.120 0.270 98.520 0.670 ;
      RECT 99.120 0.270 99.520 0.670 ;
      RECT 100.120 0.270 100.520 0.670 ;
      RECT 101.120 0.270 101.520 0.670 ;
      RECT 107.950 1.840 108.250 88.760 ;
      RECT 89.080 14.450 89.380 88.760 ;
      RECT 149.230 42.710 149.530 88.760 ;
      RECT 105.200 44.280 105.500 88.760 ;
      RECT 0.320 87.090 0.620 88.760 ;
      RECT 89.660 96.170 90.060 96.570 ;
      RECT 103.210 96.170 103.610 96.570 ;
      RECT 3.820 97.740 4.120 136.920 ;
      RECT 42.680 97.740 42.980 136.920 ;
      RECT 62.500 97.740 62.800 136.920 ;
      RECT 103.210 97.850 103.610 98.250 ;
      RECT 90.360 98.550 90.760 98.950 ;
      RECT 98.230 98.990 105.660 99.290 ;
      RECT 75.770 99.690 92.110 99.990 ;
      RECT 75.770 100.290 92.810 100.590 ;
      RECT 98.230 102.370 104.960 102.670 ;
      RECT 103.910 104.410 104.310 104.810 ;
      RECT 98.230 105.550 105.660 105.850 ;
      RECT 75.770 108.370 91.410 108.670 ;
      RECT 98.230 110.430 104.960 110.730 ;
      RECT 67.940 112.120 68.240 136.920 ;
      RECT 53.560 112.270 53.860 136.920 ;
      RECT 79.550 112.850 79.950 113.250 ;
      RECT 104.610 112.920 105.010 113.320 ;
      RECT 59.000 113.690 59.300 136.920 ;
      RECT 39.180 113.840 39.480 136.920 ;
      RECT 79.550 114.530 79.950 114.930 ;
      RECT 75.070 115.670 81.300 115.970 ;
      RECT 75.070 116.270 82.000 116.570 ;
      RECT 75.070 119.650 80.600 119.950 ;
      RECT 80.250 121.640 80.650 122.040 ;
      RECT 80.750 125.210 81.150 125.610 ;
      RECT 81.450 127.590 81.850 127.990 ;
      RECT 33.740 128.000 34.040 136.920 ;
      RECT 75.770 128.730 83.200 129.030 ;
      RECT 75.770 129.330 83.900 129.630 ;
      RECT 0.320 129.570 0.620 136.920 ;
      RECT 75.770 132.710 82.500 133.010 ;
      RECT 40.380 145.720 40.680 149.370 ;
      RECT 47.740 145.720 48.040 149.370 ;
      RECT 89.020 145.720 89.320 155.990 ;
      RECT 190.230 145.990 190.630 146.390 ;
      RECT 10.940 146.320 11.240 149.370 ;
      RECT 18.300 146.320 18.600 149.370 ;
      RECT 25.660 146.320 25.960 149.370 ;
      RECT 33.020 146.320 33.320 149.370 ;
      RECT 55.100 146.320 55.400 149.370 ;
      RECT 62.460 146.320 62.760 149.370 ;
      RECT 69.820 146.320 70.120 149.370 ;
      RECT 77.180 146.320 77.480 149.370 ;
      RECT 3.530 147.360 3.930 147.760 ;
      RECT 190.930 148.370 191.330 148.770 ;
      RECT 10.740 149.370 11.440 149.610 ;
      RECT 18.100 149.370 18.800 149.610 ;
      RECT 25.460 149.370 26.160 149.610 ;
      RECT 32.820 149.370 33.520 149.610 ;
      RECT 40.180 149.370 40.880 149.610 ;
      RECT 47.540 149.370 48.240 149.610 ;
      RECT 54.900 149.370 55.600 149.610 ;
      RECT 62.260 149.370 62.960 149.610 ;
      RECT 69.620 149.370 70.320 149.610 ;
      RECT 76.980 149.370 77.680 149.610 ;
      RECT 93.080 149.510 191.980 149.810 ;
      RECT 2.805 149.845 4.655 151.400 ;
      RECT 7.560 149.845 80.860 151.400 ;
      RECT 83.765 149.845 85.615 151.400 ;
      RECT 93.080 150.110 192.680 150.410 ;
      RECT 10.740 151.640 11.440 151.880 ;
      RECT 18.100 151.640 18.800 151.880 ;
      RECT 25.460 151.640 26.160 151.880 ;
      RECT 32.820 151.640 33.520 151.880 ;
      RECT 40.180 151.640 40.880 151.880 ;
      RECT 47.540 151.640 48.240 151.880 ;
      RECT 54.900 151.640 55.600 151.880 ;
      RECT 62.260 151.640 62.960 151.880 ;
      RECT 69.620 151.640 70.320 151.880 ;
      RECT 76.980 151.640 77.680 151.880 ;
      RECT 10.940 151.880 11.240 155.390 ;
      RECT 18.300 151.880 18.600 155.390 ;
      RECT 25.660 151.880 25.960 155.390 ;
      RECT 33.020 151.880 33.320 155.390 ;
      RECT 40.380 151.880 40.680 155.990 ;
      RECT 47.740 151.880 48.040 155.990 ;
      RECT 55.100 151.880 55.400 155.390 ;
      RECT 62.460 151.880 62.760 155.390 ;
      RECT 69.820 151.880 70.120 155.390 ;
      RECT 77.180 151.880 77.480 155.390 ;
      RECT 93.080 153.990 191.980 154.290 ;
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
      RECT 91.120 0.270 91.520 0.670 ;
      RECT 92.120 0.270 92.520 0.670 ;
      RECT 93.120 0.270 93.520 0.670 ;
      RECT 94.120 0.270 94.520 0.670 ;
      RECT 95.120 0.270 95.520 0.670 ;
      RECT 96.120 0.270 96.520 0.670 ;
      RECT 97.120 0.270 97.520 0.670 ;
      RECT 98.120 0.270 98.520 0.670 ;
      RECT 99.120 0.270 99.520 0.670 ;
      RECT 100.120 0.270 100.520 0.670 ;
      RECT 101.120 0.270 101.520 0.670 ;
      RECT 0.320 88.360 0.620 92.560 ;
      RECT 89.080 88.360 89.380 92.560 ;
      RECT 105.200 88.360 105.500 92.560 ;
      RECT 107.950 88.360 108.250 92.560 ;
      RECT 149.230 88.360 149.530 92.560 ;
      RECT 89.710 96.170 90.010 108.670 ;
      RECT 103.260 96.170 103.560 110.730 ;
      RECT 103.960 97.610 104.260 110.730 ;
      RECT 104.660 97.610 104.960 113.320 ;
      RECT 105.360 97.610 105.660 110.730 ;
      RECT 90.410 98.310 90.710 108.670 ;
      RECT 91.110 98.310 91.410 108.670 ;
      RECT 91.810 98.310 92.110 108.670 ;
      RECT 92.510 98.310 92.810 108.670 ;
      RECT 79.600 112.850 79.900 119.950 ;
      RECT 80.300 114.290 80.600 122.040 ;
      RECT 81.000 114.290 81.300 119.950 ;
      RECT 81.700 114.290 82.000 119.950 ;
      RECT 80.800 125.210 81.100 133.010 ;
      RECT 81.500 127.350 81.800 133.010 ;
      RECT 82.200 127.350 82.500 133.010 ;
      RECT 82.900 127.350 83.200 133.010 ;
      RECT 83.600 127.350 83.900 133.010 ;
      RECT 0.320 136.520 0.620 144.720 ;
      RECT 3.820 136.520 4.120 144.720 ;
      RECT 33.740 136.520 34.040 144.720 ;
      RECT 39.180 136.520 39.480 144.720 ;
      RECT 42.680 136.520 42.980 144.720 ;
      RECT 53.560 136.520 53.860 144.720 ;
      RECT 59.000 136.520 59.300 144.720 ;
      RECT 62.500 136.520 62.800 144.720 ;
      RECT 67.940 136.520 68.240 144.720 ;
      RECT 0.200 145.720 89.370 146.020 ;
      RECT 190.280 145.990 190.580 154.290 ;
      RECT 0.200 146.320 89.370 146.620 ;
      RECT 3.530 147.360 3.930 147.760 ;
      RECT 190.980 148.130 191.280 154.290 ;
      RECT 191.680 148.130 191.980 154.290 ;
      RECT 192.380 148.130 192.680 154.290 ;
      RECT 0.200 155.090 89.370 155.390 ;
      RECT 0.200 155.690 89.370 155.990 ;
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
      RECT 91.120 0.270 91.520 0.670 ;
      RECT 92.120 0.270 92.520 0.670 ;
      RECT 93.120 0.270 93.520 0.670 ;
      RECT 94.120 0.270 94.520 0.670 ;
      RECT 95.120 0.270 95.520 0.670 ;
      RECT 96.120 0.270 96.520 0.670 ;
      RECT 97.120 0.270 97.520 0.670 ;
      RECT 98.120 0.270 98.520 0.670 ;
      RECT 99.120 0.270 99.520 0.670 ;
      RECT 100.120 0.270 100.520 0.670 ;
      RECT 101.120 0.270 101.520 0.670 ;
      RECT 0.320 88.410 67.810 88.710 ;
      RECT 87.810 88.410 108.250 88.710 ;
      RECT 67.510 89.010 89.380 89.310 ;
      RECT 67.510 89.610 105.500 89.910 ;
      RECT 88.510 90.210 149.530 90.510 ;
      RECT 67.510 96.320 90.010 96.620 ;
      RECT 67.510 96.920 103.560 97.220 ;
      RECT 95.510 97.760 104.260 98.060 ;
      RECT 92.710 98.360 104.960 98.660 ;
      RECT 72.410 98.460 91.410 98.760 ;
      RECT 94.110 98.960 105.660 99.260 ;
      RECT 80.110 99.060 92.110 99.360 ;
      RECT 90.410 99.660 95.810 99.960 ;
      RECT 65.410 100.260 92.810 100.560 ;
      RECT 67.510 113.000 79.900 113.300 ;
      RECT 80.300 114.440 93.010 114.740 ;
      RECT 81.000 115.040 82.510 115.340 ;
      RECT 65.410 115.640 82.000 115.940 ;
      RECT 67.510 125.360 81.100 125.660 ;
      RECT 81.500 127.500 95.810 127.800 ;
      RECT 82.200 128.100 94.410 128.400 ;
      RECT 82.210 128.700 83.200 129.000 ;
      RECT 65.410 129.300 83.900 129.600 ;
      RECT 0.320 136.570 67.810 136.870 ;
      RECT 3.820 137.170 65.710 137.470 ;
      RECT 67.940 137.170 80.410 137.470 ;
      RECT 42.680 137.770 95.810 138.070 ;
      RECT 53.560 138.370 72.710 138.670 ;
      RECT 88.360 146.320 88.960 146.620 ;
      RECT 3.580 147.410 67.810 147.710 ;
      RECT 67.510 148.240 190.580 148.540 ;
      RECT 191.530 148.280 192.130 148.580 ;
      RECT 95.510 148.880 191.280 149.180 ;
      RECT 87.810 149.480 192.680 149.780 ;
      RECT 72.260 155.090 72.860 155.390 ;
      RECT 87.660 155.690 88.260 155.990 ;
    LAYER Metal5 ;
      RECT 1.910 0.030 85.850 85.850 ;
      RECT 90.670 0.030 101.970 13.210 ;
      RECT 67.510 88.410 67.810 157.200 ;
      RECT 87.810 88.410 88.110 155.990 ;
      RECT 65.250 88.860 65.870 89.660 ;
      RECT 65.410 89.660 65.710 157.200 ;
      RECT 88.510 90.210 88.810 157.200 ;
      RECT 72.250 92.500 72.870 93.300 ;
      RECT 72.410 93.300 72.710 155.390 ;
      RECT 95.510 97.760 95.810 157.200 ;
      RECT 92.710 98.360 93.010 157.200 ;
      RECT 94.110 98.960 94.410 128.400 ;
      RECT 80.110 99.060 80.410 137.470 ;
      RECT 82.210 115.040 82.510 157.200 ;
      RECT 191.680 148.280 191.980 157.200 ;
    LAYER TopMetal1 ;
      RECT 2.450 2.450 85.310 85.310 ;
      RECT 91.210 2.450 101.430 12.670 ;
      RECT 91.210 12.670 93.210 91.900 ;
      RECT 64.560 85.310 66.560 90.260 ;
      RECT 71.560 91.900 93.210 93.900 ;
  END
END frontend

END LIBRARY
