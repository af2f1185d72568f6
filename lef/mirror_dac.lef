VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO mirror_dac
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mirror_dac 0 0 ;
  SIZE 178.620 BY 94.220 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 170.310 0.270 170.610 92.510 ;
    END
  END VSS
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 171.010 1.710 171.310 92.510 ;
    END
  END G
  PIN REF
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 171.710 1.710 172.010 92.510 ;
    END
  END REF
  PIN M0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 172.410 1.710 172.710 92.510 ;
    END
  END M0
  PIN M1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 173.110 1.710 173.410 92.510 ;
    END
  END M1
  PIN M2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 173.810 1.710 174.110 92.510 ;
    END
  END M2
  PIN M3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 174.510 1.710 174.810 92.510 ;
    END
  END M3
  PIN M4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 175.210 1.710 175.510 92.510 ;
    END
  END M4
  PIN M5
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 175.910 1.710 176.210 92.510 ;
    END
  END M5
  PIN M6
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 176.610 1.710 176.910 92.510 ;
    END
  END M6
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.030 178.590 0.910 ;
      RECT 0.030 0.910 0.910 93.310 ;
      RECT 177.710 0.910 178.590 93.310 ;
      RECT 1.850 1.850 170.610 2.450 ;
      RECT 2.010 2.450 2.270 13.540 ;
      RECT 2.640 2.450 5.710 3.320 ;
      RECT 6.100 2.450 6.360 13.540 ;
      RECT 6.730 2.450 9.800 3.320 ;
      RECT 10.190 2.450 10.450 13.540 ;
      RECT 10.820 2.450 13.890 3.320 ;
      RECT 14.910 2.450 17.980 3.320 ;
      RECT 19.000 2.450 22.070 3.320 ;
      RECT 23.090 2.450 26.160 3.320 ;
      RECT 27.180 2.450 30.250 3.320 ;
      RECT 31.270 2.450 34.340 3.320 ;
      RECT 35.360 2.450 38.430 3.320 ;
      RECT 39.450 2.450 42.520 3.320 ;
      RECT 43.540 2.450 46.610 3.320 ;
      RECT 47.630 2.450 50.700 3.320 ;
      RECT 51.720 2.450 54.790 3.320 ;
      RECT 55.810 2.450 58.880 3.320 ;
      RECT 59.900 2.450 62.970 3.320 ;
      RECT 63.990 2.450 67.060 3.320 ;
      RECT 68.080 2.450 71.150 3.320 ;
      RECT 72.170 2.450 75.240 3.320 ;
      RECT 76.260 2.450 79.330 3.320 ;
      RECT 80.350 2.450 83.420 3.320 ;
      RECT 84.440 2.450 87.510 3.320 ;
      RECT 88.530 2.450 91.600 3.320 ;
      RECT 92.620 2.450 95.690 3.320 ;
      RECT 96.710 2.450 99.780 3.320 ;
      RECT 100.800 2.450 103.870 3.320 ;
      RECT 104.890 2.450 107.960 3.320 ;
      RECT 108.980 2.450 112.050 3.320 ;
      RECT 113.070 2.450 116.140 3.320 ;
      RECT 117.160 2.450 120.230 3.320 ;
      RECT 121.250 2.450 124.320 3.320 ;
      RECT 125.340 2.450 128.410 3.320 ;
      RECT 129.430 2.450 132.500 3.320 ;
      RECT 133.520 2.450 136.590 3.320 ;
      RECT 137.610 2.450 140.680 3.320 ;
      RECT 141.700 2.450 144.770 3.320 ;
      RECT 145.790 2.450 148.860 3.320 ;
      RECT 149.880 2.450 152.950 3.320 ;
      RECT 153.970 2.450 157.040 3.320 ;
      RECT 158.060 2.450 161.130 3.320 ;
      RECT 162.150 2.450 165.220 3.320 ;
      RECT 165.610 2.450 165.870 13.540 ;
      RECT 166.240 2.450 169.310 3.320 ;
      RECT 14.280 12.530 14.540 14.670 ;
      RECT 18.370 12.530 18.630 14.670 ;
      RECT 22.460 12.530 22.720 14.670 ;
      RECT 26.550 12.530 26.810 14.670 ;
      RECT 30.640 12.530 30.900 14.670 ;
      RECT 34.730 12.530 34.990 14.670 ;
      RECT 38.820 12.530 39.080 14.670 ;
      RECT 42.910 12.530 43.170 14.670 ;
      RECT 47.000 12.530 47.260 14.670 ;
      RECT 51.090 12.530 51.350 14.670 ;
      RECT 55.180 12.530 55.440 14.670 ;
      RECT 59.270 12.530 59.530 14.670 ;
      RECT 63.360 12.530 63.620 14.670 ;
      RECT 67.450 12.530 67.710 14.670 ;
      RECT 71.540 12.530 71.800 14.670 ;
      RECT 75.630 12.530 75.890 14.670 ;
      RECT 79.720 12.530 79.980 14.670 ;
      RECT 83.810 12.530 84.070 14.670 ;
      RECT 87.900 12.530 88.160 14.670 ;
      RECT 91.990 12.530 92.250 14.670 ;
      RECT 96.080 12.530 96.340 14.670 ;
      RECT 100.170 12.530 100.430 14.670 ;
      RECT 104.260 12.530 104.520 14.670 ;
      RECT 108.350 12.530 108.610 14.670 ;
      RECT 112.440 12.530 112.700 14.670 ;
      RECT 116.530 12.530 116.790 14.670 ;
      RECT 120.620 12.530 120.880 14.670 ;
      RECT 124.710 12.530 124.970 14.670 ;
      RECT 128.800 12.530 129.060 14.670 ;
      RECT 132.890 12.530 133.150 14.670 ;
      RECT 136.980 12.530 137.240 14.670 ;
      RECT 141.070 12.530 141.330 14.670 ;
      RECT 145.160 12.530 145.420 14.670 ;
      RECT 149.250 12.530 149.510 14.670 ;
      RECT 153.340 12.530 153.600 14.670 ;
      RECT 157.430 12.530 157.690 14.670 ;
      RECT 161.520 12.530 161.780 14.670 ;
      RECT 2.010 13.540 5.710 13.700 ;
      RECT 6.100 13.540 9.800 13.700 ;
      RECT 10.190 13.540 13.890 13.700 ;
      RECT 14.910 13.540 17.980 13.700 ;
      RECT 19.000 13.540 22.070 13.700 ;
      RECT 23.090 13.540 26.160 13.700 ;
      RECT 27.180 13.540 30.250 13.700 ;
      RECT 31.270 13.540 34.340 13.700 ;
      RECT 35.360 13.540 38.430 13.700 ;
      RECT 39.450 13.540 42.520 13.700 ;
      RECT 43.540 13.540 46.610 13.700 ;
      RECT 47.630 13.540 50.700 13.700 ;
      RECT 51.720 13.540 54.790 13.700 ;
      RECT 55.810 13.540 58.880 13.700 ;
      RECT 59.900 13.540 62.970 13.700 ;
      RECT 63.990 13.540 67.060 13.700 ;
      RECT 68.080 13.540 71.150 13.700 ;
      RECT 72.170 13.540 75.240 13.700 ;
      RECT 76.260 13.540 79.330 13.700 ;
      RECT 80.350 13.540 83.420 13.700 ;
      RECT 84.440 13.540 87.510 13.700 ;
      RECT 88.530 13.540 91.600 13.700 ;
      RECT 92.620 13.540 95.690 13.700 ;
      RECT 96.710 13.540 99.780 13.700 ;
      RECT 100.800 13.540 103.870 13.700 ;
      RECT 104.890 13.540 107.960 13.700 ;
      RECT 108.980 13.540 112.050 13.700 ;
      RECT 113.070 13.540 116.140 13.700 ;
      RECT 117.160 13.540 120.230 13.700 ;
      RECT 121.250 13.540 124.320 13.700 ;
      RECT 125.340 13.540 128.410 13.700 ;
      RECT 129.430 13.540 132.500 13.700 ;
      RECT 133.520 13.540 136.590 13.700 ;
      RECT 137.610 13.540 140.680 13.700 ;
      RECT 141.700 13.540 144.770 13.700 ;
      RECT 145.790 13.540 148.860 13.700 ;
      RECT 149.880 13.540 152.950 13.700 ;
      RECT 153.970 13.540 157.040 13.700 ;
      RECT 158.060 13.540 161.130 13.700 ;
      RECT 162.150 13.540 165.220 13.700 ;
      RECT 165.610 13.540 169.310 13.700 ;
      RECT 16.295 13.700 16.595 15.270 ;
      RECT 20.385 13.700 20.685 15.270 ;
      RECT 24.475 13.700 24.775 15.270 ;
      RECT 28.565 13.700 28.865 15.270 ;
      RECT 32.655 13.700 32.955 15.270 ;
      RECT 36.745 13.700 37.045 15.270 ;
      RECT 40.835 13.700 41.135 15.270 ;
      RECT 44.925 13.700 45.225 15.270 ;
      RECT 49.015 13.700 49.315 15.270 ;
      RECT 53.105 13.700 53.405 15.270 ;
      RECT 57.195 13.700 57.495 15.270 ;
      RECT 61.285 13.700 61.585 15.270 ;
      RECT 65.375 13.700 65.675 15.270 ;
      RECT 69.465 13.700 69.765 15.270 ;
      RECT 73.555 13.700 73.855 15.270 ;
      RECT 77.645 13.700 77.945 15.270 ;
      RECT 81.735 13.700 82.035 15.270 ;
      RECT 85.825 13.700 86.125 15.270 ;
      RECT 89.915 13.700 90.215 15.270 ;
      RECT 94.005 13.700 94.305 15.270 ;
      RECT 98.095 13.700 98.395 15.270 ;
      RECT 102.185 13.700 102.485 15.270 ;
      RECT 106.275 13.700 106.575 15.270 ;
      RECT 110.365 13.700 110.665 15.270 ;
      RECT 114.455 13.700 114.755 15.270 ;
      RECT 118.545 13.700 118.845 15.270 ;
      RECT 122.635 13.700 122.935 15.270 ;
      RECT 126.725 13.700 127.025 15.270 ;
      RECT 130.815 13.700 131.115 15.270 ;
      RECT 134.905 13.700 135.205 15.270 ;
      RECT 138.995 13.700 139.295 15.270 ;
      RECT 143.085 13.700 143.385 15.270 ;
      RECT 147.175 13.700 147.475 19.470 ;
      RECT 151.265 13.700 151.565 18.870 ;
      RECT 155.355 13.700 155.655 19.470 ;
      RECT 159.445 13.700 159.745 18.270 ;
      RECT 163.535 13.700 163.835 19.470 ;
      RECT 1.850 20.110 170.610 20.710 ;
      RECT 2.010 20.710 2.270 31.800 ;
      RECT 2.640 20.710 5.710 21.580 ;
      RECT 6.730 20.710 9.800 21.580 ;
      RECT 10.820 20.710 13.890 21.580 ;
      RECT 14.910 20.710 17.980 21.580 ;
      RECT 19.000 20.710 22.070 21.580 ;
      RECT 23.090 20.710 26.160 21.580 ;
      RECT 27.180 20.710 30.250 21.580 ;
      RECT 31.270 20.710 34.340 21.580 ;
      RECT 35.360 20.710 38.430 21.580 ;
      RECT 39.450 20.710 42.520 21.580 ;
      RECT 43.540 20.710 46.610 21.580 ;
      RECT 47.630 20.710 50.700 21.580 ;
      RECT 51.720 20.710 54.790 21.580 ;
      RECT 55.810 20.710 58.880 21.580 ;
      RECT 59.900 20.710 62.970 21.580 ;
      RECT 63.990 20.710 67.060 21.580 ;
      RECT 68.080 20.710 71.150 21.580 ;
      RECT 72.170 20.710 75.240 21.580 ;
      RECT 76.260 20.710 79.330 21.580 ;
      RECT 80.350 20.710 83.420 21.580 ;
      RECT 84.440 20.710 87.510 21.580 ;
      RECT 88.530 20.710 91.600 21.580 ;
      RECT 92.620 20.710 95.690 21.580 ;
      RECT 96.710 20.710 99.780 21.580 ;
      RECT 100.800 20.710 103.870 21.580 ;
      RECT 104.890 20.710 107.960 21.580 ;
      RECT 108.980 20.710 112.050 21.580 ;
      RECT 113.070 20.710 116.140 21.580 ;
      RECT 117.160 20.710 120.230 21.580 ;
      RECT 121.250 20.710 124.320 21.580 ;
      RECT 125.340 20.710 128.410 21.580 ;
      RECT 129.430 20.710 132.500 21.580 ;
      RECT 133.520 20.710 136.590 21.580 ;
      RECT 137.610 20.710 140.680 21.580 ;
      RECT 141.700 20.710 144.770 21.580 ;
      RECT 145.790 20.710 148.860 21.580 ;
      RECT 149.880 20.710 152.950 21.580 ;
      RECT 153.970 20.710 157.040 21.580 ;
      RECT 158.060 20.710 161.130 21.580 ;
      RECT 162.150 20.710 165.220 21.580 ;
      RECT 165.610 20.710 165.870 31.800 ;
      RECT 166.240 20.710 169.310 21.580 ;
      RECT 6.100 30.790 6.360 32.930 ;
      RECT 10.190 30.790 10.450 32.930 ;
      RECT 14.280 30.790 14.540 32.930 ;
      RECT 18.370 30.790 18.630 32.930 ;
      RECT 22.460 30.790 22.720 32.930 ;
      RECT 26.550 30.790 26.810 32.930 ;
      RECT 30.640 30.790 30.900 32.930 ;
      RECT 34.730 30.790 34.990 32.930 ;
      RECT 38.820 30.790 39.080 32.930 ;
      RECT 42.910 30.790 43.170 32.930 ;
      RECT 47.000 30.790 47.260 32.930 ;
      RECT 51.090 30.790 51.350 32.930 ;
      RECT 55.180 30.790 55.440 32.930 ;
      RECT 59.270 30.790 59.530 32.930 ;
      RECT 63.360 30.790 63.620 32.930 ;
      RECT 67.450 30.790 67.710 32.930 ;
      RECT 71.540 30.790 71.800 32.930 ;
      RECT 75.630 30.790 75.890 32.930 ;
      RECT 79.720 30.790 79.980 32.930 ;
      RECT 83.810 30.790 84.070 32.930 ;
      RECT 87.900 30.790 88.160 32.930 ;
      RECT 91.990 30.790 92.250 32.930 ;
      RECT 96.080 30.790 96.340 32.930 ;
      RECT 100.170 30.790 100.430 32.930 ;
      RECT 104.260 30.790 104.520 32.930 ;
      RECT 108.350 30.790 108.610 32.930 ;
      RECT 112.440 30.790 112.700 32.930 ;
      RECT 116.530 30.790 116.790 32.930 ;
      RECT 120.620 30.790 120.880 32.930 ;
      RECT 124.710 30.790 124.970 32.930 ;
      RECT 128.800 30.790 129.060 32.930 ;
      RECT 132.890 30.790 133.150 32.930 ;
      RECT 136.980 30.790 137.240 32.930 ;
      RECT 141.070 30.790 141.330 32.930 ;
      RECT 145.160 30.790 145.420 32.930 ;
      RECT 149.250 30.790 149.510 32.930 ;
      RECT 153.340 30.790 153.600 32.930 ;
      RECT 157.430 30.790 157.690 32.930 ;
      RECT 161.520 30.790 161.780 32.930 ;
      RECT 2.010 31.800 5.710 31.960 ;
      RECT 6.730 31.800 9.800 31.960 ;
      RECT 10.820 31.800 13.890 31.960 ;
      RECT 14.910 31.800 17.980 31.960 ;
      RECT 19.000 31.800 22.070 31.960 ;
      RECT 23.090 31.800 26.160 31.960 ;
      RECT 27.180 31.800 30.250 31.960 ;
      RECT 31.270 31.800 34.340 31.960 ;
      RECT 35.360 31.800 38.430 31.960 ;
      RECT 39.450 31.800 42.520 31.960 ;
      RECT 43.540 31.800 46.610 31.960 ;
      RECT 47.630 31.800 50.700 31.960 ;
      RECT 51.720 31.800 54.790 31.960 ;
      RECT 55.810 31.800 58.880 31.960 ;
      RECT 59.900 31.800 62.970 31.960 ;
      RECT 63.990 31.800 67.060 31.960 ;
      RECT 68.080 31.800 71.150 31.960 ;
      RECT 72.170 31.800 75.240 31.960 ;
      RECT 76.260 31.800 79.330 31.960 ;
      RECT 80.350 31.800 83.420 31.960 ;
      RECT 84.440 31.800 87.510 31.960 ;
      RECT 88.530 31.800 91.600 31.960 ;
      RECT 92.620 31.800 95.690 31.960 ;
      RECT 96.710 31.800 99.780 31.960 ;
      RECT 100.800 31.800 103.870 31.960 ;
      RECT 104.890 31.800 107.960 31.960 ;
      RECT 108.980 31.800 112.050 31.960 ;
      RECT 113.070 31.800 116.140 31.960 ;
      RECT 117.160 31.800 120.230 31.960 ;
      RECT 121.250 31.800 124.320 31.960 ;
      RECT 125.340 31.800 128.410 31.960 ;
      RECT 129.430 31.800 132.500 31.960 ;
      RECT 133.520 31.800 136.590 31.960 ;
      RECT 137.610 31.800 140.680 31.960 ;
      RECT 141.700 31.800 144.770 31.960 ;
      RECT 145.790 31.800 148.860 31.960 ;
      RECT 149.880 31.800 152.950 31.960 ;
      RECT 153.970 31.800 157.040 31.960 ;
      RECT 158.060 31.800 161.130 31.960 ;
      RECT 162.150 31.800 165.220 31.960 ;
      RECT 165.610 31.800 169.310 31.960 ;
      RECT 8.115 31.960 8.415 36.530 ;
      RECT 12.205 31.960 12.505 37.730 ;
      RECT 16.295 31.960 16.595 37.130 ;
      RECT 20.385 31.960 20.685 37.730 ;
      RECT 24.475 31.960 24.775 35.930 ;
      RECT 28.565 31.960 28.865 37.730 ;
      RECT 32.655 31.960 32.955 37.130 ;
      RECT 36.745 31.960 37.045 37.730 ;
      RECT 40.835 31.960 41.135 36.530 ;
      RECT 44.925 31.960 45.225 37.730 ;
      RECT 49.015 31.960 49.315 37.130 ;
      RECT 53.105 31.960 53.405 37.730 ;
      RECT 57.195 31.960 57.495 34.730 ;
      RECT 61.285 31.960 61.585 37.730 ;
      RECT 65.375 31.960 65.675 37.130 ;
      RECT 69.465 31.960 69.765 37.730 ;
      RECT 73.555 31.960 73.855 36.530 ;
      RECT 77.645 31.960 77.945 37.730 ;
      RECT 81.735 31.960 82.035 37.130 ;
      RECT 85.825 31.960 86.125 37.730 ;
      RECT 89.915 31.960 90.215 35.930 ;
      RECT 94.005 31.960 94.305 37.730 ;
      RECT 98.095 31.960 98.395 37.130 ;
      RECT 102.185 31.960 102.485 37.730 ;
      RECT 106.275 31.960 106.575 36.530 ;
      RECT 110.365 31.960 110.665 37.730 ;
      RECT 114.455 31.960 114.755 37.130 ;
      RECT 118.545 31.960 118.845 37.730 ;
      RECT 122.635 31.960 122.935 35.330 ;
      RECT 126.725 31.960 127.025 37.730 ;
      RECT 130.815 31.960 131.115 37.130 ;
      RECT 134.905 31.960 135.205 37.730 ;
      RECT 138.995 31.960 139.295 36.530 ;
      RECT 143.085 31.960 143.385 37.730 ;
      RECT 147.175 31.960 147.475 37.130 ;
      RECT 151.265 31.960 151.565 37.730 ;
      RECT 155.355 31.960 155.655 35.930 ;
      RECT 159.445 31.960 159.745 37.730 ;
      RECT 163.535 31.960 163.835 37.130 ;
      RECT 1.850 38.370 170.610 38.970 ;
      RECT 2.010 38.970 2.270 50.060 ;
      RECT 2.640 38.970 5.710 39.840 ;
      RECT 6.730 38.970 9.800 39.840 ;
      RECT 10.820 38.970 13.890 39.840 ;
      RECT 14.910 38.970 17.980 39.840 ;
      RECT 19.000 38.970 22.070 39.840 ;
      RECT 23.090 38.970 26.160 39.840 ;
      RECT 27.180 38.970 30.250 39.840 ;
      RECT 31.270 38.970 34.340 39.840 ;
      RECT 35.360 38.970 38.430 39.840 ;
      RECT 39.450 38.970 42.520 39.840 ;
      RECT 43.540 38.970 46.610 39.840 ;
      RECT 47.630 38.970 50.700 39.840 ;
      RECT 51.720 38.970 54.790 39.840 ;
      RECT 55.810 38.970 58.880 39.840 ;
      RECT 59.900 38.970 62.970 39.840 ;
      RECT 63.990 38.970 67.060 39.840 ;
      RECT 68.080 38.970 71.150 39.840 ;
      RECT 72.170 38.970 75.240 39.840 ;
      RECT 76.260 38.970 79.330 39.840 ;
      RECT 80.350 38.970 83.420 39.840 ;
      RECT 84.440 38.970 87.510 39.840 ;
      RECT 88.530 38.970 91.600 39.840 ;
      RECT 92.620 38.970 95.690 39.840 ;
      RECT 96.710 38.970 99.780 39.840 ;
      RECT 100.800 38.970 103.870 39.840 ;
      RECT 104.890 38.970 107.960 39.840 ;
      RECT 108.980 38.970 112.050 39.840 ;
      RECT 113.070 38.970 116.140 39.840 ;
      RECT 117.160 38.970 120.230 39.840 ;
      RECT 121.250 38.970 124.320 39.840 ;
      RECT 125.340 38.970 128.410 39.840 ;
      RECT 129.430 38.970 132.500 39.840 ;
      RECT 133.520 38.970 136.590 39.840 ;
      RECT 137.610 38.970 140.680 39.840 ;
      RECT 141.700 38.970 144.770 39.840 ;
      RECT 145.790 38.970 148.860 39.840 ;
      RECT 149.880 38.970 152.950 39.840 ;
      RECT 153.970 38.970 157.040 39.840 ;
      RECT 158.060 38.970 161.130 39.840 ;
      RECT 162.150 38.970 165.220 39.840 ;
      RECT 165.610 38.970 165.870 50.060 ;
      RECT 166.240 38.970 169.310 39.840 ;
      RECT 6.100 49.050 6.360 51.190 ;
      RECT 10.190 49.050 10.450 51.190 ;
      RECT 14.280 49.050 14.540 51.190 ;
      RECT 18.370 49.050 18.630 51.190 ;
      RECT 22.460 49.050 22.720 51.190 ;
      RECT 26.550 49.050 26.810 51.190 ;
      RECT 30.640 49.050 30.900 51.190 ;
      RECT 34.730 49.050 34.990 51.190 ;
      RECT 38.820 49.050 39.080 51.190 ;
      RECT 42.910 49.050 43.170 51.190 ;
      RECT 47.000 49.050 47.260 51.190 ;
      RECT 51.090 49.050 51.350 51.190 ;
      RECT 55.180 49.050 55.440 51.190 ;
      RECT 59.270 49.050 59.530 51.190 ;
      RECT 63.360 49.050 63.620 51.190 ;
      RECT 67.450 49.050 67.710 51.190 ;
      RECT 71.540 49.050 71.800 51.190 ;
      RECT 75.630 49.050 75.890 51.190 ;
      RECT 79.720 49.050 79.980 51.190 ;
      RECT 83.810 49.050 84.070 51.190 ;
      RECT 87.900 49.050 88.160 51.190 ;
      RECT 91.990 49.050 92.250 51.190 ;
      RECT 96.080 49.050 96.340 51.190 ;
      RECT 100.170 49.050 100.430 51.190 ;
      RECT 104.260 49.050 104.520 51.190 ;
      RECT 108.350 49.050 108.610 51.190 ;
      RECT 112.440 49.050 112.700 51.190 ;
      RECT 116.530 49.050 116.790 51.190 ;
      RECT 120.620 49.050 120.880 51.190 ;
      RECT 124.710 49.050 124.970 51.190 ;
      RECT 128.800 49.050 129.060 51.190 ;
      RECT 132.890 49.050 133.150 51.190 ;
      RECT 136.980 49.050 137.240 51.190 ;
      RECT 141.070 49.050 141.330 51.190 ;
      RECT 145.160 49.050 145.420 51.190 ;
      RECT 149.250 49.050 149.510 51.190 ;
      RECT 153.340 49.050 153.600 51.190 ;
      RECT 157.430 49.050 157.690 51.190 ;
      RECT 161.520 49.050 161.780 51.190 ;
      RECT 2.010 50.060 5.710 50.220 ;
      RECT 6.730 50.060 9.800 50.220 ;
      RECT 10.820 50.060 13.890 50.220 ;
      RECT 14.910 50.060 17.980 50.220 ;
      RECT 19.000 50.060 22.070 50.220 ;
      RECT 23.090 50.060 26.160 50.220 ;
      RECT 27.180 50.060 30.250 50.220 ;
      RECT 31.270 50.060 34.340 50.220 ;
      RECT 35.360 50.060 38.430 50.220 ;
      RECT 39.450 50.060 42.520 50.220 ;
      RECT 43.540 50.060 46.610 50.220 ;
      RECT 47.630 50.060 50.700 50.220 ;
      RECT 51.720 50.060 54.790 50.220 ;
      RECT 55.810 50.060 58.880 50.220 ;
      RECT 59.900 50.060 62.970 50.220 ;
      RECT 63.990 50.060 67.060 50.220 ;
      RECT 68.080 50.060 71.150 50.220 ;
      RECT 72.170 50.060 75.240 50.220 ;
      RECT 76.260 50.060 79.330 50.220 ;
      RECT 80.350 50.060 83.420 50.220 ;
      RECT 84.440 50.060 87.510 50.220 ;
      RECT 88.530 50.060 91.600 50.220 ;
      RECT 92.620 50.060 95.690 50.220 ;
      RECT 96.710 50.060 99.780 50.220 ;
      RECT 100.800 50.060 103.870 50.220 ;
      RECT 104.890 50.060 107.960 50.220 ;
      RECT 108.980 50.060 112.050 50.220 ;
      RECT 113.070 50.060 116.140 50.220 ;
      RECT 117.160 50.060 120.230 50.220 ;
      RECT 121.250 50.060 124.320 50.220 ;
      RECT 125.340 50.060 128.410 50.220 ;
      RECT 129.430 50.060 132.500 50.220 ;
      RECT 133.520 50.060 136.590 50.220 ;
      RECT 137.610 50.060 140.680 50.220 ;
      RECT 141.700 50.060 144.770 50.220 ;
      RECT 145.790 50.060 148.860 50.220 ;
      RECT 149.880 50.060 152.950 50.220 ;
      RECT 153.970 50.060 157.040 50.220 ;
      RECT 158.060 50.060 161.130 50.220 ;
      RECT 162.150 50.060 165.220 50.220 ;
      RECT 165.610 50.060 169.310 50.220 ;
      RECT 8.115 50.220 8.415 55.990 ;
      RECT 12.205 50.220 12.505 55.390 ;
      RECT 16.295 50.220 16.595 55.990 ;
      RECT 20.385 50.220 20.685 53.590 ;
      RECT 24.475 50.220 24.775 55.990 ;
      RECT 28.565 50.220 28.865 55.390 ;
      RECT 32.655 50.220 32.955 55.990 ;
      RECT 36.745 50.220 37.045 54.790 ;
      RECT 40.835 50.220 41.135 55.990 ;
      RECT 44.925 50.220 45.225 55.390 ;
      RECT 49.015 50.220 49.315 55.990 ;
      RECT 53.105 50.220 53.405 54.190 ;
      RECT 57.195 50.220 57.495 55.990 ;
      RECT 61.285 50.220 61.585 55.390 ;
      RECT 65.375 50.220 65.675 55.990 ;
      RECT 69.465 50.220 69.765 54.790 ;
      RECT 73.555 50.220 73.855 55.990 ;
      RECT 77.645 50.220 77.945 55.390 ;
      RECT 81.735 50.220 82.035 55.990 ;
      RECT 85.825 50.220 86.125 52.390 ;
      RECT 89.915 50.220 90.215 55.990 ;
      RECT 94.005 50.220 94.305 55.390 ;
      RECT 98.095 50.220 98.395 55.990 ;
      RECT 102.185 50.220 102.485 54.790 ;
      RECT 106.275 50.220 106.575 55.990 ;
      RECT 110.365 50.220 110.665 55.390 ;
      RECT 114.455 50.220 114.755 55.990 ;
      RECT 118.545 50.220 118.845 54.190 ;
      RECT 122.635 50.220 122.935 55.990 ;
      RECT 126.725 50.220 127.025 55.390 ;
      RECT 130.815 50.220 131.115 55.990 ;
      RECT 134.905 50.220 135.205 54.790 ;
      RECT 138.995 50.220 139.295 55.990 ;
      RECT 143.085 50.220 143.385 55.390 ;
      RECT 147.175 50.220 147.475 55.990 ;
      RECT 151.265 50.220 151.565 53.590 ;
      RECT 155.355 50.220 155.655 55.990 ;
      RECT 159.445 50.220 159.745 55.390 ;
      RECT 163.535 50.220 163.835 55.990 ;
      RECT 1.850 56.630 170.610 57.230 ;
      RECT 2.010 57.230 2.270 68.320 ;
      RECT 2.640 57.230 5.710 58.100 ;
      RECT 6.730 57.230 9.800 58.100 ;
      RECT 10.820 57.230 13.890 58.100 ;
      RECT 14.910 57.230 17.980 58.100 ;
      RECT 19.000 57.230 22.070 58.100 ;
      RECT 23.090 57.230 26.160 58.100 ;
      RECT 27.180 57.230 30.250 58.100 ;
      RECT 31.270 57.230 34.340 58.100 ;
      RECT 35.360 57.230 38.430 58.100 ;
      RECT 39.450 57.230 42.520 58.100 ;
      RECT 43.540 57.230 46.610 58.100 ;
      RECT 47.630 57.230 50.700 58.100 ;
      RECT 51.720 57.230 54.790 58.100 ;
      RECT 55.810 57.230 58.880 58.100 ;
      RECT 59.900 57.230 62.970 58.100 ;
      RECT 63.990 57.230 67.060 58.100 ;
      RECT 68.080 57.230 71.150 58.100 ;
      RECT 72.170 57.230 75.240 58.100 ;
      RECT 76.260 57.230 79.330 58.100 ;
      RECT 80.350 57.230 83.420 58.100 ;
      RECT 84.440 57.230 87.510 58.100 ;
      RECT 88.530 57.230 91.600 58.100 ;
      RECT 92.620 57.230 95.690 58.100 ;
      RECT 96.710 57.230 99.780 58.100 ;
      RECT 100.800 57.230 103.870 58.100 ;
      RECT 104.890 57.230 107.960 58.100 ;
      RECT 108.980 57.230 112.050 58.100 ;
      RECT 113.070 57.230 116.140 58.100 ;
      RECT 117.160 57.230 120.230 58.100 ;
      RECT 121.250 57.230 124.320 58.100 ;
      RECT 125.340 57.230 128.410 58.100 ;
      RECT 129.430 57.230 132.500 58.100 ;
      RECT 133.520 57.230 136.590 58.100 ;
      RECT 137.610 57.230 140.680 58.100 ;
      RECT 141.700 57.230 144.770 58.100 ;
      RECT 145.790 57.230 148.860 58.100 ;
      RECT 149.880 57.230 152.950 58.100 ;
      RECT 153.970 57.230 157.040 58.100 ;
      RECT 158.060 57.230 161.130 58.100 ;
      RECT 162.150 57.230 165.220 58.100 ;
      RECT 165.610 57.230 165.870 68.320 ;
      RECT 166.240 57.230 169.310 58.100 ;
      RECT 6.100 67.310 6.360 69.450 ;
      RECT 10.190 67.310 10.450 69.450 ;
      RECT 14.280 67.310 14.540 69.450 ;
      RECT 18.370 67.310 18.630 69.450 ;
      RECT 22.460 67.310 22.720 69.450 ;
      RECT 26.550 67.310 26.810 69.450 ;
      RECT 30.640 67.310 30.900 69.450 ;
      RECT 34.730 67.310 34.990 69.450 ;
      RECT 38.820 67.310 39.080 69.450 ;
      RECT 42.910 67.310 43.170 69.450 ;
      RECT 47.000 67.310 47.260 69.450 ;
      RECT 51.090 67.310 51.350 69.450 ;
      RECT 55.180 67.310 55.440 69.450 ;
      RECT 59.270 67.310 59.530 69.450 ;
      RECT 63.360 67.310 63.620 69.450 ;
      RECT 67.450 67.310 67.710 69.450 ;
      RECT 71.540 67.310 71.800 69.450 ;
      RECT 75.630 67.310 75.890 69.450 ;
      RECT 79.720 67.310 79.980 69.450 ;
      RECT 83.810 67.310 84.070 69.450 ;
      RECT 87.900 67.310 88.160 69.450 ;
      RECT 91.990 67.310 92.250 69.450 ;
      RECT 96.080 67.310 96.340 69.450 ;
      RECT 100.170 67.310 100.430 69.450 ;
      RECT 104.260 67.310 104.520 69.450 ;
      RECT 108.350 67.310 108.610 69.450 ;
      RECT 112.440 67.310 112.700 69.450 ;
      RECT 116.530 67.310 116.790 69.450 ;
      RECT 120.620 67.310 120.880 69.450 ;
      RECT 124.710 67.310 124.970 69.450 ;
      RECT 128.800 67.310 129.060 69.450 ;
      RECT 132.890 67.310 133.150 69.450 ;
      RECT 136.980 67.310 137.240 69.450 ;
      RECT 141.070 67.310 141.330 69.450 ;
      RECT 145.160 67.310 145.420 69.450 ;
      RECT 149.250 67.310 149.510 69.450 ;
      RECT 153.340 67.310 153.600 69.450 ;
      RECT 157.430 67.310 157.690 69.450 ;
      RECT 161.520 67.310 161.780 69.450 ;
      RECT 2.010 68.320 5.710 68.480 ;
      RECT 6.730 68.320 9.800 68.480 ;
      RECT 10.820 68.320 13.890 68.480 ;
      RECT 14.910 68.320 17.980 68.480 ;
      RECT 19.000 68.320 22.070 68.480 ;
      RECT 23.090 68.320 26.160 68.480 ;
      RECT 27.180 68.320 30.250 68.480 ;
      RECT 31.270 68.320 34.340 68.480 ;
      RECT 35.360 68.320 38.430 68.480 ;
      RECT 39.450 68.320 42.520 68.480 ;
      RECT 43.540 68.320 46.610 68.480 ;
      RECT 47.630 68.320 50.700 68.480 ;
      RECT 51.720 68.320 54.790 68.480 ;
      RECT 55.810 68.320 58.880 68.480 ;
      RECT 59.900 68.320 62.970 68.480 ;
      RECT 63.990 68.320 67.060 68.480 ;
      RECT 68.080 68.320 71.150 68.480 ;
      RECT 72.170 68.320 75.240 68.480 ;
      RECT 76.260 68.320 79.330 68.480 ;
      RECT 80.350 68.320 83.420 68.480 ;
      RECT 84.440 68.320 87.510 68.480 ;
      RECT 88.530 68.320 91.600 68.480 ;
      RECT 92.620 68.320 95.690 68.480 ;
      RECT 96.710 68.320 99.780 68.480 ;
      RECT 100.800 68.320 103.870 68.480 ;
      RECT 104.890 68.320 107.960 68.480 ;
      RECT 108.980 68.320 112.050 68.480 ;
      RECT 113.070 68.320 116.140 68.480 ;
      RECT 117.160 68.320 120.230 68.480 ;
      RECT 121.250 68.320 124.320 68.480 ;
      RECT 125.340 68.320 128.410 68.480 ;
      RECT 129.430 68.320 132.500 68.480 ;
      RECT 133.520 68.320 136.590 68.480 ;
      RECT 137.610 68.320 140.680 68.480 ;
      RECT 141.700 68.320 144.770 68.480 ;
      RECT 145.790 68.320 148.860 68.480 ;
      RECT 149.880 68.320 152.950 68.480 ;
      RECT 153.970 68.320 157.040 68.480 ;
      RECT 158.060 68.320 161.130 68.480 ;
      RECT 162.150 68.320 165.220 68.480 ;
      RECT 165.610 68.320 169.310 68.480 ;
      RECT 8.115 68.480 8.415 73.650 ;
      RECT 12.205 68.480 12.505 74.250 ;
      RECT 16.295 68.480 16.595 72.450 ;
      RECT 20.385 68.480 20.685 74.250 ;
      RECT 24.475 68.480 24.775 73.650 ;
      RECT 28.565 68.480 28.865 74.250 ;
      RECT 32.655 68.480 32.955 73.050 ;
      RECT 36.745 68.480 37.045 74.250 ;
      RECT 40.835 68.480 41.135 73.650 ;
      RECT 44.925 68.480 45.225 74.250 ;
      RECT 49.015 68.480 49.315 71.850 ;
      RECT 53.105 68.480 53.405 74.250 ;
      RECT 57.195 68.480 57.495 73.650 ;
      RECT 61.285 68.480 61.585 74.250 ;
      RECT 65.375 68.480 65.675 73.050 ;
      RECT 69.465 68.480 69.765 74.250 ;
      RECT 73.555 68.480 73.855 73.650 ;
      RECT 77.645 68.480 77.945 74.250 ;
      RECT 81.735 68.480 82.035 72.450 ;
      RECT 85.825 68.480 86.125 74.250 ;
      RECT 89.915 68.480 90.215 73.650 ;
      RECT 94.005 68.480 94.305 74.250 ;
      RECT 98.095 68.480 98.395 73.050 ;
      RECT 102.185 68.480 102.485 74.250 ;
      RECT 106.275 68.480 106.575 73.650 ;
      RECT 110.365 68.480 110.665 74.250 ;
      RECT 114.455 68.480 114.755 71.250 ;
      RECT 118.545 68.480 118.845 74.250 ;
      RECT 122.635 68.480 122.935 73.650 ;
      RECT 126.725 68.480 127.025 74.250 ;
      RECT 130.815 68.480 131.115 73.050 ;
      RECT 134.905 68.480 135.205 74.250 ;
      RECT 138.995 68.480 139.295 73.650 ;
      RECT 143.085 68.480 143.385 74.250 ;
      RECT 147.175 68.480 147.475 72.450 ;
      RECT 151.265 68.480 151.565 74.250 ;
      RECT 155.355 68.480 155.655 73.650 ;
      RECT 159.445 68.480 159.745 74.250 ;
      RECT 163.535 68.480 163.835 73.050 ;
      RECT 1.850 74.890 170.610 75.490 ;
      RECT 2.010 75.490 2.270 86.580 ;
      RECT 2.640 75.490 5.710 76.360 ;
      RECT 6.730 75.490 9.800 76.360 ;
      RECT 10.820 75.490 13.890 76.360 ;
      RECT 14.910 75.490 17.980 76.360 ;
      RECT 19.000 75.490 22.070 76.360 ;
      RECT 23.090 75.490 26.160 76.360 ;
      RECT 27.180 75.490 30.250 76.360 ;
      RECT 31.270 75.490 34.340 76.360 ;
      RECT 35.360 75.490 38.430 76.360 ;
      RECT 39.450 75.490 42.520 76.360 ;
      RECT 43.540 75.490 46.610 76.360 ;
      RECT 47.630 75.490 50.700 76.360 ;
      RECT 51.720 75.490 54.790 76.360 ;
      RECT 55.810 75.490 58.880 76.360 ;
      RECT 59.900 75.490 62.970 76.360 ;
      RECT 63.990 75.490 67.060 76.360 ;
      RECT 68.080 75.490 71.150 76.360 ;
      RECT 72.170 75.490 75.240 76.360 ;
      RECT 76.260 75.490 79.330 76.360 ;
      RECT 80.350 75.490 83.420 76.360 ;
      RECT 84.440 75.490 87.510 76.360 ;
      RECT 88.530 75.490 91.600 76.360 ;
      RECT 92.620 75.490 95.690 76.360 ;
      RECT 96.710 75.490 99.780 76.360 ;
      RECT 100.800 75.490 103.870 76.360 ;
      RECT 104.890 75.490 107.960 76.360 ;
      RECT 108.980 75.490 112.050 76.360 ;
      RECT 113.070 75.490 116.140 76.360 ;
      RECT 117.160 75.490 120.230 76.360 ;
      RECT 121.250 75.490 124.320 76.360 ;
      RECT 125.340 75.490 128.410 76.360 ;
      RECT 129.430 75.490 132.500 76.360 ;
      RECT 133.520 75.490 136.590 76.360 ;
      RECT 137.610 75.490 140.680 76.360 ;
      RECT 141.700 75.490 144.770 76.360 ;
      RECT 145.790 75.490 148.860 76.360 ;
      RECT 149.880 75.490 152.950 76.360 ;
      RECT 153.970 75.490 157.040 76.360 ;
      RECT 157.430 75.490 157.690 86.580 ;
      RECT 158.060 75.490 161.130 76.360 ;
      RECT 161.520 75.490 161.780 86.580 ;
      RECT 162.150 75.490 165.220 76.360 ;
      RECT 165.610 75.490 165.870 86.580 ;
      RECT 166.240 75.490 169.310 76.360 ;
      RECT 6.100 85.570 6.360 87.710 ;
      RECT 10.190 85.570 10.450 87.710 ;
      RECT 14.280 85.570 14.540 87.710 ;
      RECT 18.370 85.570 18.630 87.710 ;
      RECT 22.460 85.570 22.720 87.710 ;
      RECT 26.550 85.570 26.810 87.710 ;
      RECT 30.640 85.570 30.900 87.710 ;
      RECT 34.730 85.570 34.990 87.710 ;
      RECT 38.820 85.570 39.080 87.710 ;
      RECT 42.910 85.570 43.170 87.710 ;
      RECT 47.000 85.570 47.260 87.710 ;
      RECT 51.090 85.570 51.350 87.710 ;
      RECT 55.180 85.570 55.440 87.710 ;
      RECT 59.270 85.570 59.530 87.710 ;
      RECT 63.360 85.570 63.620 87.710 ;
      RECT 67.450 85.570 67.710 87.710 ;
      RECT 71.540 85.570 71.800 87.710 ;
      RECT 75.630 85.570 75.890 87.710 ;
      RECT 79.720 85.570 79.980 87.710 ;
      RECT 83.810 85.570 84.070 87.710 ;
      RECT 87.900 85.570 88.160 87.710 ;
      RECT 91.990 85.570 92.250 87.710 ;
      RECT 96.080 85.570 96.340 87.710 ;
      RECT 100.170 85.570 100.430 87.710 ;
      RECT 104.260 85.570 104.520 87.710 ;
      RECT 108.350 85.570 108.610 87.710 ;
      RECT 112.440 85.570 112.700 87.710 ;
      RECT 116.530 85.570 116.790 87.710 ;
      RECT 120.620 85.570 120.880 87.710 ;
      RECT 124.710 85.570 124.970 87.710 ;
      RECT 128.800 85.570 129.060 87.710 ;
      RECT 132.890 85.570 133.150 87.710 ;
      RECT 136.980 85.570 137.240 87.710 ;
      RECT 141.070 85.570 141.330 87.710 ;
      RECT 145.160 85.570 145.420 87.710 ;
      RECT 149.250 85.570 149.510 87.710 ;
      RECT 153.340 85.570 153.600 87.710 ;
      RECT 2.010 86.580 5.710 86.740 ;
      RECT 6.730 86.580 9.800 86.740 ;
      RECT 10.820 86.580 13.890 86.740 ;
      RECT 14.910 86.580 17.980 86.740 ;
      RECT 19.000 86.580 22.070 86.740 ;
      RECT 23.090 86.580 26.160 86.740 ;
      RECT 27.180 86.580 30.250 86.740 ;
      RECT 31.270 86.580 34.340 86.740 ;
      RECT 35.360 86.580 38.430 86.740 ;
      RECT 39.450 86.580 42.520 86.740 ;
      RECT 43.540 86.580 46.610 86.740 ;
      RECT 47.630 86.580 50.700 86.740 ;
      RECT 51.720 86.580 54.790 86.740 ;
      RECT 55.810 86.580 58.880 86.740 ;
      RECT 59.900 86.580 62.970 86.740 ;
      RECT 63.990 86.580 67.060 86.740 ;
      RECT 68.080 86.580 71.150 86.740 ;
      RECT 72.170 86.580 75.240 86.740 ;
      RECT 76.260 86.580 79.330 86.740 ;
      RECT 80.350 86.580 83.420 86.740 ;
      RECT 84.440 86.580 87.510 86.740 ;
      RECT 88.530 86.580 91.600 86.740 ;
      RECT 92.620 86.580 95.690 86.740 ;
      RECT 96.710 86.580 99.780 86.740 ;
      RECT 100.800 86.580 103.870 86.740 ;
      RECT 104.890 86.580 107.960 86.740 ;
      RECT 108.980 86.580 112.050 86.740 ;
      RECT 113.070 86.580 116.140 86.740 ;
      RECT 117.160 86.580 120.230 86.740 ;
      RECT 121.250 86.580 124.320 86.740 ;
      RECT 125.340 86.580 128.410 86.740 ;
      RECT 129.430 86.580 132.500 86.740 ;
      RECT 133.520 86.580 136.590 86.740 ;
      RECT 137.610 86.580 140.680 86.740 ;
      RECT 141.700 86.580 144.770 86.740 ;
      RECT 145.790 86.580 148.860 86.740 ;
      RECT 149.880 86.580 152.950 86.740 ;
      RECT 153.970 86.580 157.040 86.740 ;
      RECT 157.430 86.580 161.130 86.740 ;
      RECT 161.520 86.580 165.220 86.740 ;
      RECT 165.610 86.580 169.310 86.740 ;
      RECT 8.115 86.740 8.415 92.510 ;
      RECT 12.205 86.740 12.505 91.310 ;
      RECT 16.295 86.740 16.595 92.510 ;
      RECT 20.385 86.740 20.685 91.910 ;
      RECT 24.475 86.740 24.775 92.510 ;
      RECT 28.565 86.740 28.865 88.310 ;
      RECT 32.655 86.740 32.955 88.310 ;
      RECT 36.745 86.740 37.045 88.310 ;
      RECT 40.835 86.740 41.135 88.310 ;
      RECT 44.925 86.740 45.225 88.310 ;
      RECT 49.015 86.740 49.315 88.310 ;
      RECT 53.105 86.740 53.405 88.310 ;
      RECT 57.195 86.740 57.495 88.310 ;
      RECT 61.285 86.740 61.585 88.310 ;
      RECT 65.375 86.740 65.675 88.310 ;
      RECT 69.465 86.740 69.765 88.310 ;
      RECT 73.555 86.740 73.855 88.310 ;
      RECT 77.645 86.740 77.945 88.310 ;
      RECT 81.735 86.740 82.035 88.310 ;
      RECT 85.825 86.740 86.125 88.310 ;
      RECT 89.915 86.740 90.215 88.310 ;
      RECT 94.005 86.740 94.305 88.310 ;
      RECT 98.095 86.740 98.395 88.310 ;
      RECT 102.185 86.740 102.485 88.310 ;
      RECT 106.275 86.740 106.575 88.310 ;
      RECT 110.365 86.740 110.665 88.310 ;
      RECT 114.455 86.740 114.755 88.310 ;
      RECT 118.545 86.740 118.845 88.310 ;
      RECT 122.635 86.740 122.935 88.310 ;
      RECT 126.725 86.740 127.025 88.310 ;
      RECT 130.815 86.740 131.115 88.310 ;
      RECT 134.905 86.740 135.205 88.310 ;
      RECT 138.995 86.740 139.295 88.310 ;
      RECT 143.085 86.740 143.385 88.310 ;
      RECT 147.175 86.740 147.475 88.310 ;
      RECT 151.265 86.740 151.565 88.310 ;
      RECT 155.355 86.740 155.655 88.310 ;
      RECT 0.030 93.310 178.590 94.190 ;
    LAYER Metal2 ;
      RECT 170.260 0.270 170.660 0.670 ;
      RECT 170.260 1.950 170.660 2.350 ;
      RECT 2.010 14.370 176.910 14.670 ;
      RECT 2.010 14.970 176.910 15.270 ;
      RECT 2.010 15.570 176.910 15.870 ;
      RECT 2.010 16.170 176.910 16.470 ;
      RECT 2.010 16.770 176.910 17.070 ;
      RECT 2.010 17.370 176.910 17.670 ;
      RECT 2.010 17.970 176.910 18.270 ;
      RECT 2.010 18.570 176.910 18.870 ;
      RECT 2.010 19.170 176.910 19.470 ;
      RECT 170.260 20.210 170.660 20.610 ;
      RECT 2.010 32.630 176.910 32.930 ;
      RECT 2.010 33.230 176.910 33.530 ;
      RECT 2.010 33.830 176.910 34.130 ;
      RECT 2.010 34.430 176.910 34.730 ;
      RECT 2.010 35.030 176.910 35.330 ;
      RECT 2.010 35.630 176.910 35.930 ;
      RECT 2.010 36.230 176.910 36.530 ;
      RECT 2.010 36.830 176.910 37.130 ;
      RECT 2.010 37.430 176.910 37.730 ;
      RECT 170.260 38.470 170.660 38.870 ;
      RECT 2.010 50.890 176.910 51.190 ;
      RECT 2.010 51.490 176.910 51.790 ;
      RECT 2.010 52.090 176.910 52.390 ;
      RECT 2.010 52.690 176.910 52.990 ;
      RECT 2.010 53.290 176.910 53.590 ;
      RECT 2.010 53.890 176.910 54.190 ;
      RECT 2.010 54.490 176.910 54.790 ;
      RECT 2.010 55.090 176.910 55.390 ;
      RECT 2.010 55.690 176.910 55.990 ;
      RECT 170.260 56.730 170.660 57.130 ;
      RECT 2.010 69.150 176.910 69.450 ;
      RECT 2.010 69.750 176.910 70.050 ;
      RECT 2.010 70.350 176.910 70.650 ;
      RECT 2.010 70.950 176.910 71.250 ;
      RECT 2.010 71.550 176.910 71.850 ;
      RECT 2.010 72.150 176.910 72.450 ;
      RECT 2.010 72.750 176.910 73.050 ;
      RECT 2.010 73.350 176.910 73.650 ;
      RECT 2.010 73.950 176.910 74.250 ;
      RECT 170.260 74.990 170.660 75.390 ;
      RECT 2.010 87.410 176.910 87.710 ;
      RECT 2.010 88.010 176.910 88.310 ;
      RECT 2.010 88.610 176.910 88.910 ;
      RECT 2.010 89.210 176.910 89.510 ;
      RECT 2.010 89.810 176.910 90.110 ;
      RECT 2.010 90.410 176.910 90.710 ;
      RECT 2.010 91.010 176.910 91.310 ;
      RECT 2.010 91.610 176.910 91.910 ;
      RECT 2.010 92.210 176.910 92.510 ;
  END
END mirror_dac

END LIBRARY
