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
  SIZE 248.100 BY 60.740 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 235.590 0.270 235.890 58.530 ;
    END
  END VSS
  PIN VCAS
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 236.290 1.710 236.590 58.530 ;
    END
  END VCAS
  PIN M0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 236.990 1.710 237.290 58.530 ;
    END
  END M0
  PIN C0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 237.690 1.710 237.990 58.530 ;
    END
  END C0
  PIN M1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 238.390 1.710 238.690 58.530 ;
    END
  END M1
  PIN C1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 239.090 1.710 239.390 58.530 ;
    END
  END C1
  PIN M2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 239.790 1.710 240.090 58.530 ;
    END
  END M2
  PIN C2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 240.490 1.710 240.790 58.530 ;
    END
  END C2
  PIN M3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 241.190 1.710 241.490 58.530 ;
    END
  END M3
  PIN C3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 241.890 1.710 242.190 58.530 ;
    END
  END C3
  PIN M4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 242.590 1.710 242.890 58.530 ;
    END
  END M4
  PIN C4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 243.290 1.710 243.590 58.530 ;
    END
  END C4
  PIN M5
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 243.990 1.710 244.290 58.530 ;
    END
  END M5
  PIN C5
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 244.690 1.710 244.990 58.530 ;
    END
  END C5
  PIN M6
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 245.390 1.710 245.690 58.530 ;
    END
  END M6
  PIN C6
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 246.090 1.710 246.390 58.530 ;
    END
  END C6
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.030 248.070 0.910 ;
      RECT 0.030 0.910 0.910 59.830 ;
      RECT 247.190 0.910 248.070 59.830 ;
      RECT 1.790 1.850 235.890 2.450 ;
      RECT 2.010 2.450 2.310 9.390 ;
      RECT 12.390 2.450 12.690 9.390 ;
      RECT 223.610 2.450 223.910 9.390 ;
      RECT 233.990 2.450 234.290 9.390 ;
      RECT 13.090 3.090 13.390 9.390 ;
      RECT 23.470 3.690 23.770 9.390 ;
      RECT 24.170 4.290 24.470 9.390 ;
      RECT 35.250 4.290 35.550 9.390 ;
      RECT 34.550 4.890 34.850 9.390 ;
      RECT 45.630 4.890 45.930 9.390 ;
      RECT 46.330 5.490 46.630 9.390 ;
      RECT 57.410 5.490 57.710 9.390 ;
      RECT 68.490 5.490 68.790 9.390 ;
      RECT 79.570 5.490 79.870 9.390 ;
      RECT 56.710 6.090 57.010 9.390 ;
      RECT 67.790 6.090 68.090 9.390 ;
      RECT 78.870 6.090 79.170 9.390 ;
      RECT 89.950 6.090 90.250 9.390 ;
      RECT 90.650 6.690 90.950 9.390 ;
      RECT 101.730 6.690 102.030 9.390 ;
      RECT 112.810 6.690 113.110 9.390 ;
      RECT 123.890 6.690 124.190 9.390 ;
      RECT 134.970 6.690 135.270 9.390 ;
      RECT 146.050 6.690 146.350 9.390 ;
      RECT 157.130 6.690 157.430 9.390 ;
      RECT 168.210 6.690 168.510 9.390 ;
      RECT 101.030 7.290 101.330 9.390 ;
      RECT 112.110 7.290 112.410 9.390 ;
      RECT 123.190 7.290 123.490 9.390 ;
      RECT 134.270 7.290 134.570 9.390 ;
      RECT 145.350 7.290 145.650 9.390 ;
      RECT 156.430 7.290 156.730 9.390 ;
      RECT 167.510 7.290 167.810 9.390 ;
      RECT 178.590 7.290 178.890 9.390 ;
      RECT 179.290 7.890 179.590 9.390 ;
      RECT 190.370 7.890 190.670 9.390 ;
      RECT 201.450 7.890 201.750 9.390 ;
      RECT 212.530 7.890 212.830 9.390 ;
      RECT 189.670 8.490 189.970 9.390 ;
      RECT 200.750 8.490 201.050 9.390 ;
      RECT 211.830 8.490 212.130 9.390 ;
      RECT 222.910 8.490 223.210 9.390 ;
      RECT 2.080 9.390 2.240 11.790 ;
      RECT 12.460 9.390 12.620 11.790 ;
      RECT 13.160 9.390 13.320 11.890 ;
      RECT 23.540 9.390 23.700 11.890 ;
      RECT 24.240 9.390 24.400 11.890 ;
      RECT 34.620 9.390 34.780 11.890 ;
      RECT 35.320 9.390 35.480 11.890 ;
      RECT 45.700 9.390 45.860 11.890 ;
      RECT 46.400 9.390 46.560 11.890 ;
      RECT 56.780 9.390 56.940 11.890 ;
      RECT 57.480 9.390 57.640 11.890 ;
      RECT 67.860 9.390 68.020 11.890 ;
      RECT 68.560 9.390 68.720 11.890 ;
      RECT 78.940 9.390 79.100 11.890 ;
      RECT 79.640 9.390 79.800 11.890 ;
      RECT 90.020 9.390 90.180 11.890 ;
      RECT 90.720 9.390 90.880 11.890 ;
      RECT 101.100 9.390 101.260 11.890 ;
      RECT 101.800 9.390 101.960 11.890 ;
      RECT 112.180 9.390 112.340 11.890 ;
      RECT 112.880 9.390 113.040 11.890 ;
      RECT 123.260 9.390 123.420 11.890 ;
      RECT 123.960 9.390 124.120 11.890 ;
      RECT 134.340 9.390 134.500 11.890 ;
      RECT 135.040 9.390 135.200 11.890 ;
      RECT 145.420 9.390 145.580 11.890 ;
      RECT 146.120 9.390 146.280 11.890 ;
      RECT 156.500 9.390 156.660 11.890 ;
      RECT 157.200 9.390 157.360 11.890 ;
      RECT 167.580 9.390 167.740 11.890 ;
      RECT 168.280 9.390 168.440 11.890 ;
      RECT 178.660 9.390 178.820 11.890 ;
      RECT 179.360 9.390 179.520 11.890 ;
      RECT 189.740 9.390 189.900 11.890 ;
      RECT 190.440 9.390 190.600 11.890 ;
      RECT 200.820 9.390 200.980 11.890 ;
      RECT 201.520 9.390 201.680 11.890 ;
      RECT 211.900 9.390 212.060 11.890 ;
      RECT 212.600 9.390 212.760 11.890 ;
      RECT 222.980 9.390 223.140 11.890 ;
      RECT 223.680 9.390 223.840 11.790 ;
      RECT 234.060 9.390 234.220 11.790 ;
      RECT 2.080 11.790 12.620 12.350 ;
      RECT 223.680 11.790 234.220 12.350 ;
      RECT 13.540 12.090 23.320 12.350 ;
      RECT 24.620 12.090 34.400 12.350 ;
      RECT 35.700 12.090 45.480 12.350 ;
      RECT 46.780 12.090 56.560 12.350 ;
      RECT 57.860 12.090 67.640 12.350 ;
      RECT 68.940 12.090 78.720 12.350 ;
      RECT 80.020 12.090 89.800 12.350 ;
      RECT 91.100 12.090 100.880 12.350 ;
      RECT 102.180 12.090 111.960 12.350 ;
      RECT 113.260 12.090 123.040 12.350 ;
      RECT 124.340 12.090 134.120 12.350 ;
      RECT 135.420 12.090 145.200 12.350 ;
      RECT 146.500 12.090 156.280 12.350 ;
      RECT 157.580 12.090 167.360 12.350 ;
      RECT 168.660 12.090 178.440 12.350 ;
      RECT 179.740 12.090 189.520 12.350 ;
      RECT 190.820 12.090 200.600 12.350 ;
      RECT 201.900 12.090 211.680 12.350 ;
      RECT 212.980 12.090 222.760 12.350 ;
      RECT 18.280 12.350 18.580 13.170 ;
      RECT 29.360 12.350 29.660 13.170 ;
      RECT 40.440 12.350 40.740 13.170 ;
      RECT 51.520 12.350 51.820 13.170 ;
      RECT 62.600 12.350 62.900 13.170 ;
      RECT 73.680 12.350 73.980 13.170 ;
      RECT 84.760 12.350 85.060 13.170 ;
      RECT 95.840 12.350 96.140 13.170 ;
      RECT 106.920 12.350 107.220 13.170 ;
      RECT 118.000 12.350 118.300 13.170 ;
      RECT 129.080 12.350 129.380 13.170 ;
      RECT 140.160 12.350 140.460 13.170 ;
      RECT 151.240 12.350 151.540 13.170 ;
      RECT 162.320 12.350 162.620 13.170 ;
      RECT 173.400 12.350 173.700 13.170 ;
      RECT 184.480 12.350 184.780 13.170 ;
      RECT 195.560 12.350 195.860 13.170 ;
      RECT 206.640 12.350 206.940 13.170 ;
      RECT 217.720 12.350 218.020 13.170 ;
      RECT 1.790 13.810 235.890 14.410 ;
      RECT 2.010 14.410 2.310 17.750 ;
      RECT 12.390 14.410 12.690 17.750 ;
      RECT 223.610 14.410 223.910 17.750 ;
      RECT 233.990 14.410 234.290 17.750 ;
      RECT 13.090 15.050 13.390 17.750 ;
      RECT 24.170 15.050 24.470 17.750 ;
      RECT 35.250 15.050 35.550 17.750 ;
      RECT 46.330 15.050 46.630 17.750 ;
      RECT 57.410 15.050 57.710 17.750 ;
      RECT 68.490 15.050 68.790 17.750 ;
      RECT 79.570 15.050 79.870 17.750 ;
      RECT 23.470 15.650 23.770 17.750 ;
      RECT 34.550 15.650 34.850 17.750 ;
      RECT 45.630 15.650 45.930 17.750 ;
      RECT 56.710 15.650 57.010 17.750 ;
      RECT 67.790 15.650 68.090 17.750 ;
      RECT 78.870 15.650 79.170 17.750 ;
      RECT 89.950 15.650 90.250 17.750 ;
      RECT 90.650 16.250 90.950 17.750 ;
      RECT 101.730 16.250 102.030 17.750 ;
      RECT 112.810 16.250 113.110 17.750 ;
      RECT 123.890 16.250 124.190 17.750 ;
      RECT 134.970 16.250 135.270 17.750 ;
      RECT 146.050 16.250 146.350 17.750 ;
      RECT 157.130 16.250 157.430 17.750 ;
      RECT 168.210 16.250 168.510 17.750 ;
      RECT 179.290 16.250 179.590 17.750 ;
      RECT 190.370 16.250 190.670 17.750 ;
      RECT 201.450 16.250 201.750 17.750 ;
      RECT 212.530 16.250 212.830 17.750 ;
      RECT 101.030 16.850 101.330 17.750 ;
      RECT 112.110 16.850 112.410 17.750 ;
      RECT 123.190 16.850 123.490 17.750 ;
      RECT 134.270 16.850 134.570 17.750 ;
      RECT 145.350 16.850 145.650 17.750 ;
      RECT 156.430 16.850 156.730 17.750 ;
      RECT 167.510 16.850 167.810 17.750 ;
      RECT 178.590 16.850 178.890 17.750 ;
      RECT 189.670 16.850 189.970 17.750 ;
      RECT 200.750 16.850 201.050 17.750 ;
      RECT 211.830 16.850 212.130 17.750 ;
      RECT 222.910 16.850 223.210 17.750 ;
      RECT 2.080 17.750 2.240 20.150 ;
      RECT 12.460 17.750 12.620 20.150 ;
      RECT 13.160 17.750 13.320 20.250 ;
      RECT 23.540 17.750 23.700 20.250 ;
      RECT 24.240 17.750 24.400 20.250 ;
      RECT 34.620 17.750 34.780 20.250 ;
      RECT 35.320 17.750 35.480 20.250 ;
      RECT 45.700 17.750 45.860 20.250 ;
      RECT 46.400 17.750 46.560 20.250 ;
      RECT 56.780 17.750 56.940 20.250 ;
      RECT 57.480 17.750 57.640 20.250 ;
      RECT 67.860 17.750 68.020 20.250 ;
      RECT 68.560 17.750 68.720 20.250 ;
      RECT 78.940 17.750 79.100 20.250 ;
      RECT 79.640 17.750 79.800 20.250 ;
      RECT 90.020 17.750 90.180 20.250 ;
      RECT 90.720 17.750 90.880 20.250 ;
      RECT 101.100 17.750 101.260 20.250 ;
      RECT 101.800 17.750 101.960 20.250 ;
      RECT 112.180 17.750 112.340 20.250 ;
      RECT 112.880 17.750 113.040 20.250 ;
      RECT 123.260 17.750 123.420 20.250 ;
      RECT 123.960 17.750 124.120 20.250 ;
      RECT 134.340 17.750 134.500 20.250 ;
      RECT 135.040 17.750 135.200 20.250 ;
      RECT 145.420 17.750 145.580 20.250 ;
      RECT 146.120 17.750 146.280 20.250 ;
      RECT 156.500 17.750 156.660 20.250 ;
      RECT 157.200 17.750 157.360 20.250 ;
      RECT 167.580 17.750 167.740 20.250 ;
      RECT 168.280 17.750 168.440 20.250 ;
      RECT 178.660 17.750 178.820 20.250 ;
      RECT 179.360 17.750 179.520 20.250 ;
      RECT 189.740 17.750 189.900 20.250 ;
      RECT 190.440 17.750 190.600 20.250 ;
      RECT 200.820 17.750 200.980 20.250 ;
      RECT 201.520 17.750 201.680 20.250 ;
      RECT 211.900 17.750 212.060 20.250 ;
      RECT 212.600 17.750 212.760 20.250 ;
      RECT 222.980 17.750 223.140 20.250 ;
      RECT 223.680 17.750 223.840 20.150 ;
      RECT 234.060 17.750 234.220 20.150 ;
      RECT 2.080 20.150 12.620 20.710 ;
      RECT 223.680 20.150 234.220 20.710 ;
      RECT 13.540 20.450 23.320 20.710 ;
      RECT 24.620 20.450 34.400 20.710 ;
      RECT 35.700 20.450 45.480 20.710 ;
      RECT 46.780 20.450 56.560 20.710 ;
      RECT 57.860 20.450 67.640 20.710 ;
      RECT 68.940 20.450 78.720 20.710 ;
      RECT 80.020 20.450 89.800 20.710 ;
      RECT 91.100 20.450 100.880 20.710 ;
      RECT 102.180 20.450 111.960 20.710 ;
      RECT 113.260 20.450 123.040 20.710 ;
      RECT 124.340 20.450 134.120 20.710 ;
      RECT 135.420 20.450 145.200 20.710 ;
      RECT 146.500 20.450 156.280 20.710 ;
      RECT 157.580 20.450 167.360 20.710 ;
      RECT 168.660 20.450 178.440 20.710 ;
      RECT 179.740 20.450 189.520 20.710 ;
      RECT 190.820 20.450 200.600 20.710 ;
      RECT 201.900 20.450 211.680 20.710 ;
      RECT 212.980 20.450 222.760 20.710 ;
      RECT 18.280 20.710 18.580 21.530 ;
      RECT 29.360 20.710 29.660 21.530 ;
      RECT 40.440 20.710 40.740 21.530 ;
      RECT 51.520 20.710 51.820 21.530 ;
      RECT 62.600 20.710 62.900 21.530 ;
      RECT 73.680 20.710 73.980 21.530 ;
      RECT 84.760 20.710 85.060 21.530 ;
      RECT 95.840 20.710 96.140 21.530 ;
      RECT 106.920 20.710 107.220 21.530 ;
      RECT 118.000 20.710 118.300 21.530 ;
      RECT 129.080 20.710 129.380 21.530 ;
      RECT 140.160 20.710 140.460 21.530 ;
      RECT 151.240 20.710 151.540 21.530 ;
      RECT 162.320 20.710 162.620 21.530 ;
      RECT 173.400 20.710 173.700 21.530 ;
      RECT 184.480 20.710 184.780 21.530 ;
      RECT 195.560 20.710 195.860 21.530 ;
      RECT 206.640 20.710 206.940 21.530 ;
      RECT 217.720 20.710 218.020 21.530 ;
      RECT 1.790 22.170 235.890 22.770 ;
      RECT 2.010 22.770 2.310 24.910 ;
      RECT 12.390 22.770 12.690 24.910 ;
      RECT 223.610 22.770 223.910 24.910 ;
      RECT 233.990 22.770 234.290 24.910 ;
      RECT 13.090 23.410 13.390 24.910 ;
      RECT 24.170 23.410 24.470 24.910 ;
      RECT 35.250 23.410 35.550 24.910 ;
      RECT 46.330 23.410 46.630 24.910 ;
      RECT 57.410 23.410 57.710 24.910 ;
      RECT 68.490 23.410 68.790 24.910 ;
      RECT 79.570 23.410 79.870 24.910 ;
      RECT 90.650 23.410 90.950 24.910 ;
      RECT 101.730 23.410 102.030 24.910 ;
      RECT 112.810 23.410 113.110 24.910 ;
      RECT 123.890 23.410 124.190 24.910 ;
      RECT 134.970 23.410 135.270 24.910 ;
      RECT 146.050 23.410 146.350 24.910 ;
      RECT 157.130 23.410 157.430 24.910 ;
      RECT 168.210 23.410 168.510 24.910 ;
      RECT 179.290 23.410 179.590 24.910 ;
      RECT 190.370 23.410 190.670 24.910 ;
      RECT 201.450 23.410 201.750 24.910 ;
      RECT 212.530 23.410 212.830 24.910 ;
      RECT 23.470 24.010 23.770 24.910 ;
      RECT 34.550 24.010 34.850 24.910 ;
      RECT 45.630 24.010 45.930 24.910 ;
      RECT 56.710 24.010 57.010 24.910 ;
      RECT 67.790 24.010 68.090 24.910 ;
      RECT 78.870 24.010 79.170 24.910 ;
      RECT 89.950 24.010 90.250 24.910 ;
      RECT 101.030 24.010 101.330 24.910 ;
      RECT 112.110 24.010 112.410 24.910 ;
      RECT 123.190 24.010 123.490 24.910 ;
      RECT 134.270 24.010 134.570 24.910 ;
      RECT 145.350 24.010 145.650 24.910 ;
      RECT 156.430 24.010 156.730 24.910 ;
      RECT 167.510 24.010 167.810 24.910 ;
      RECT 178.590 24.010 178.890 24.910 ;
      RECT 189.670 24.010 189.970 24.910 ;
      RECT 200.750 24.010 201.050 24.910 ;
      RECT 211.830 24.010 212.130 24.910 ;
      RECT 222.910 24.010 223.210 24.910 ;
      RECT 2.080 24.910 2.240 27.310 ;
      RECT 12.460 24.910 12.620 27.310 ;
      RECT 13.160 24.910 13.320 27.410 ;
      RECT 23.540 24.910 23.700 27.410 ;
      RECT 24.240 24.910 24.400 27.410 ;
      RECT 34.620 24.910 34.780 27.410 ;
      RECT 35.320 24.910 35.480 27.410 ;
      RECT 45.700 24.910 45.860 27.410 ;
      RECT 46.400 24.910 46.560 27.410 ;
      RECT 56.780 24.910 56.940 27.410 ;
      RECT 57.480 24.910 57.640 27.410 ;
      RECT 67.860 24.910 68.020 27.410 ;
      RECT 68.560 24.910 68.720 27.410 ;
      RECT 78.940 24.910 79.100 27.410 ;
      RECT 79.640 24.910 79.800 27.410 ;
      RECT 90.020 24.910 90.180 27.410 ;
      RECT 90.720 24.910 90.880 27.410 ;
      RECT 101.100 24.910 101.260 27.410 ;
      RECT 101.800 24.910 101.960 27.410 ;
      RECT 112.180 24.910 112.340 27.410 ;
      RECT 112.880 24.910 113.040 27.410 ;
      RECT 123.260 24.910 123.420 27.410 ;
      RECT 123.960 24.910 124.120 27.410 ;
      RECT 134.340 24.910 134.500 27.410 ;
      RECT 135.040 24.910 135.200 27.410 ;
      RECT 145.420 24.910 145.580 27.410 ;
      RECT 146.120 24.910 146.280 27.410 ;
      RECT 156.500 24.910 156.660 27.410 ;
      RECT 157.200 24.910 157.360 27.410 ;
      RECT 167.580 24.910 167.740 27.410 ;
      RECT 168.280 24.910 168.440 27.410 ;
      RECT 178.660 24.910 178.820 27.410 ;
      RECT 179.360 24.910 179.520 27.410 ;
      RECT 189.740 24.910 189.900 27.410 ;
      RECT 190.440 24.910 190.600 27.410 ;
      RECT 200.820 24.910 200.980 27.410 ;
      RECT 201.520 24.910 201.680 27.410 ;
      RECT 211.900 24.910 212.060 27.410 ;
      RECT 212.600 24.910 212.760 27.410 ;
      RECT 222.980 24.910 223.140 27.410 ;
      RECT 223.680 24.910 223.840 27.310 ;
      RECT 234.060 24.910 234.220 27.310 ;
      RECT 2.080 27.310 12.620 27.870 ;
      RECT 223.680 27.310 234.220 27.870 ;
      RECT 13.540 27.610 23.320 27.870 ;
      RECT 24.620 27.610 34.400 27.870 ;
      RECT 35.700 27.610 45.480 27.870 ;
      RECT 46.780 27.610 56.560 27.870 ;
      RECT 57.860 27.610 67.640 27.870 ;
      RECT 68.940 27.610 78.720 27.870 ;
      RECT 80.020 27.610 89.800 27.870 ;
      RECT 91.100 27.610 100.880 27.870 ;
      RECT 102.180 27.610 111.960 27.870 ;
      RECT 113.260 27.610 123.040 27.870 ;
      RECT 124.340 27.610 134.120 27.870 ;
      RECT 135.420 27.610 145.200 27.870 ;
      RECT 146.500 27.610 156.280 27.870 ;
      RECT 157.580 27.610 167.360 27.870 ;
      RECT 168.660 27.610 178.440 27.870 ;
      RECT 179.740 27.610 189.520 27.870 ;
      RECT 190.820 27.610 200.600 27.870 ;
      RECT 201.900 27.610 211.680 27.870 ;
      RECT 212.980 27.610 222.760 27.870 ;
      RECT 18.280 27.870 18.580 28.690 ;
      RECT 29.360 27.870 29.660 28.690 ;
      RECT 40.440 27.870 40.740 28.690 ;
      RECT 51.520 27.870 51.820 28.690 ;
      RECT 62.600 27.870 62.900 28.690 ;
      RECT 73.680 27.870 73.980 28.690 ;
      RECT 84.760 27.870 85.060 28.690 ;
      RECT 95.840 27.870 96.140 28.690 ;
      RECT 106.920 27.870 107.220 28.690 ;
      RECT 118.000 27.870 118.300 28.690 ;
      RECT 129.080 27.870 129.380 28.690 ;
      RECT 140.160 27.870 140.460 28.690 ;
      RECT 151.240 27.870 151.540 28.690 ;
      RECT 162.320 27.870 162.620 28.690 ;
      RECT 173.400 27.870 173.700 28.690 ;
      RECT 184.480 27.870 184.780 28.690 ;
      RECT 195.560 27.870 195.860 28.690 ;
      RECT 206.640 27.870 206.940 28.690 ;
      RECT 217.720 27.870 218.020 28.690 ;
      RECT 1.790 29.330 235.890 29.930 ;
      RECT 2.010 29.930 2.310 33.270 ;
      RECT 12.390 29.930 12.690 33.270 ;
      RECT 223.610 29.930 223.910 33.270 ;
      RECT 233.990 29.930 234.290 33.270 ;
      RECT 13.090 30.570 13.390 33.270 ;
      RECT 24.170 30.570 24.470 33.270 ;
      RECT 35.250 30.570 35.550 33.270 ;
      RECT 46.330 30.570 46.630 33.270 ;
      RECT 57.410 30.570 57.710 33.270 ;
      RECT 68.490 30.570 68.790 33.270 ;
      RECT 79.570 30.570 79.870 33.270 ;
      RECT 90.650 30.570 90.950 33.270 ;
      RECT 101.730 30.570 102.030 33.270 ;
      RECT 112.810 30.570 113.110 33.270 ;
      RECT 123.890 30.570 124.190 33.270 ;
      RECT 134.970 30.570 135.270 33.270 ;
      RECT 146.050 30.570 146.350 33.270 ;
      RECT 23.470 31.170 23.770 33.270 ;
      RECT 34.550 31.170 34.850 33.270 ;
      RECT 45.630 31.170 45.930 33.270 ;
      RECT 56.710 31.170 57.010 33.270 ;
      RECT 67.790 31.170 68.090 33.270 ;
      RECT 78.870 31.170 79.170 33.270 ;
      RECT 89.950 31.170 90.250 33.270 ;
      RECT 101.030 31.170 101.330 33.270 ;
      RECT 112.110 31.170 112.410 33.270 ;
      RECT 123.190 31.170 123.490 33.270 ;
      RECT 134.270 31.170 134.570 33.270 ;
      RECT 145.350 31.170 145.650 33.270 ;
      RECT 156.430 31.170 156.730 33.270 ;
      RECT 157.130 31.770 157.430 33.270 ;
      RECT 168.210 31.770 168.510 33.270 ;
      RECT 179.290 31.770 179.590 33.270 ;
      RECT 190.370 31.770 190.670 33.270 ;
      RECT 201.450 31.770 201.750 33.270 ;
      RECT 212.530 31.770 212.830 33.270 ;
      RECT 167.510 32.370 167.810 33.270 ;
      RECT 178.590 32.370 178.890 33.270 ;
      RECT 189.670 32.370 189.970 33.270 ;
      RECT 200.750 32.370 201.050 33.270 ;
      RECT 211.830 32.370 212.130 33.270 ;
      RECT 222.910 32.370 223.210 33.270 ;
      RECT 2.080 33.270 2.240 35.670 ;
      RECT 12.460 33.270 12.620 35.670 ;
      RECT 13.160 33.270 13.320 35.770 ;
      RECT 23.540 33.270 23.700 35.770 ;
      RECT 24.240 33.270 24.400 35.770 ;
      RECT 34.620 33.270 34.780 35.770 ;
      RECT 35.320 33.270 35.480 35.770 ;
      RECT 45.700 33.270 45.860 35.770 ;
      RECT 46.400 33.270 46.560 35.770 ;
      RECT 56.780 33.270 56.940 35.770 ;
      RECT 57.480 33.270 57.640 35.770 ;
      RECT 67.860 33.270 68.020 35.770 ;
      RECT 68.560 33.270 68.720 35.770 ;
      RECT 78.940 33.270 79.100 35.770 ;
      RECT 79.640 33.270 79.800 35.770 ;
      RECT 90.020 33.270 90.180 35.770 ;
      RECT 90.720 33.270 90.880 35.770 ;
      RECT 101.100 33.270 101.260 35.770 ;
      RECT 101.800 33.270 101.960 35.770 ;
      RECT 112.180 33.270 112.340 35.770 ;
      RECT 112.880 33.270 113.040 35.770 ;
      RECT 123.260 33.270 123.420 35.770 ;
      RECT 123.960 33.270 124.120 35.770 ;
      RECT 134.340 33.270 134.500 35.770 ;
      RECT 135.040 33.270 135.200 35.770 ;
      RECT 145.420 33.270 145.580 35.770 ;
      RECT 146.120 33.270 146.280 35.770 ;
      RECT 156.500 33.270 156.660 35.770 ;
      RECT 157.200 33.270 157.360 35.770 ;
      RECT 167.580 33.270 167.740 35.770 ;
      RECT 168.280 33.270 168.440 35.770 ;
      RECT 178.660 33.270 178.820 35.770 ;
      RECT 179.360 33.270 179.520 35.770 ;
      RECT 189.740 33.270 189.900 35.770 ;
      RECT 190.440 33.270 190.600 35.770 ;
      RECT 200.820 33.270 200.980 35.770 ;
      RECT 201.520 33.270 201.680 35.770 ;
      RECT 211.900 33.270 212.060 35.770 ;
      RECT 212.600 33.270 212.760 35.770 ;
      RECT 222.980 33.270 223.140 35.770 ;
      RECT 223.680 33.270 223.840 35.670 ;
      RECT 234.060 33.270 234.220 35.670 ;
      RECT 2.080 35.670 12.620 36.230 ;
      RECT 223.680 35.670 234.220 36.230 ;
      RECT 13.540 35.970 23.320 36.230 ;
      RECT 24.620 35.970 34.400 36.230 ;
      RECT 35.700 35.970 45.480 36.230 ;
      RECT 46.780 35.970 56.560 36.230 ;
      RECT 57.860 35.970 67.640 36.230 ;
      RECT 68.940 35.970 78.720 36.230 ;
      RECT 80.020 35.970 89.800 36.230 ;
      RECT 91.100 35.970 100.880 36.230 ;
      RECT 102.180 35.970 111.960 36.230 ;
      RECT 113.260 35.970 123.040 36.230 ;
      RECT 124.340 35.970 134.120 36.230 ;
      RECT 135.420 35.970 145.200 36.230 ;
      RECT 146.500 35.970 156.280 36.230 ;
      RECT 157.580 35.970 167.360 36.230 ;
      RECT 168.660 35.970 178.440 36.230 ;
      RECT 179.740 35.970 189.520 36.230 ;
      RECT 190.820 35.970 200.600 36.230 ;
      RECT 201.900 35.970 211.680 36.230 ;
      RECT 212.980 35.970 222.760 36.230 ;
      RECT 18.280 36.230 18.580 37.050 ;
      RECT 29.360 36.230 29.660 37.050 ;
      RECT 40.440 36.230 40.740 37.050 ;
      RECT 51.520 36.230 51.820 37.050 ;
      RECT 62.600 36.230 62.900 37.050 ;
      RECT 73.680 36.230 73.980 37.050 ;
      RECT 84.760 36.230 85.060 37.050 ;
      RECT 95.840 36.230 96.140 37.050 ;
      RECT 106.920 36.230 107.220 37.050 ;
      RECT 118.000 36.230 118.300 37.050 ;
      RECT 129.080 36.230 129.380 37.050 ;
      RECT 140.160 36.230 140.460 37.050 ;
      RECT 151.240 36.230 151.540 37.050 ;
      RECT 162.320 36.230 162.620 37.050 ;
      RECT 173.400 36.230 173.700 37.050 ;
      RECT 184.480 36.230 184.780 37.050 ;
      RECT 195.560 36.230 195.860 37.050 ;
      RECT 206.640 36.230 206.940 37.050 ;
      RECT 217.720 36.230 218.020 37.050 ;
      RECT 1.790 37.690 235.890 38.290 ;
      RECT 2.010 38.290 2.310 40.430 ;
      RECT 12.390 38.290 12.690 40.430 ;
      RECT 223.610 38.290 223.910 40.430 ;
      RECT 233.990 38.290 234.290 40.430 ;
      RECT 13.090 38.930 13.390 40.430 ;
      RECT 24.170 38.930 24.470 40.430 ;
      RECT 35.250 38.930 35.550 40.430 ;
      RECT 46.330 38.930 46.630 40.430 ;
      RECT 57.410 38.930 57.710 40.430 ;
      RECT 68.490 38.930 68.790 40.430 ;
      RECT 79.570 38.930 79.870 40.430 ;
      RECT 90.650 38.930 90.950 40.430 ;
      RECT 101.730 38.930 102.030 40.430 ;
      RECT 112.810 38.930 113.110 40.430 ;
      RECT 123.890 38.930 124.190 40.430 ;
      RECT 134.970 38.930 135.270 40.430 ;
      RECT 146.050 38.930 146.350 40.430 ;
      RECT 157.130 38.930 157.430 40.430 ;
      RECT 168.210 38.930 168.510 40.430 ;
      RECT 179.290 38.930 179.590 40.430 ;
      RECT 190.370 38.930 190.670 40.430 ;
      RECT 201.450 38.930 201.750 40.430 ;
      RECT 212.530 38.930 212.830 40.430 ;
      RECT 23.470 39.530 23.770 40.430 ;
      RECT 34.550 39.530 34.850 40.430 ;
      RECT 45.630 39.530 45.930 40.430 ;
      RECT 56.710 39.530 57.010 40.430 ;
      RECT 67.790 39.530 68.090 40.430 ;
      RECT 78.870 39.530 79.170 40.430 ;
      RECT 89.950 39.530 90.250 40.430 ;
      RECT 101.030 39.530 101.330 40.430 ;
      RECT 112.110 39.530 112.410 40.430 ;
      RECT 123.190 39.530 123.490 40.430 ;
      RECT 134.270 39.530 134.570 40.430 ;
      RECT 145.350 39.530 145.650 40.430 ;
      RECT 156.430 39.530 156.730 40.430 ;
      RECT 167.510 39.530 167.810 40.430 ;
      RECT 178.590 39.530 178.890 40.430 ;
      RECT 189.670 39.530 189.970 40.430 ;
      RECT 200.750 39.530 201.050 40.430 ;
      RECT 211.830 39.530 212.130 40.430 ;
      RECT 222.910 39.530 223.210 40.430 ;
      RECT 2.080 40.430 2.240 42.830 ;
      RECT 12.460 40.430 12.620 42.830 ;
      RECT 13.160 40.430 13.320 42.930 ;
      RECT 23.540 40.430 23.700 42.930 ;
      RECT 24.240 40.430 24.400 42.930 ;
      RECT 34.620 40.430 34.780 42.930 ;
      RECT 35.320 40.430 35.480 42.930 ;
      RECT 45.700 40.430 45.860 42.930 ;
      RECT 46.400 40.430 46.560 42.930 ;
      RECT 56.780 40.430 56.940 42.930 ;
      RECT 57.480 40.430 57.640 42.930 ;
      RECT 67.860 40.430 68.020 42.930 ;
      RECT 68.560 40.430 68.720 42.930 ;
      RECT 78.940 40.430 79.100 42.930 ;
      RECT 79.640 40.430 79.800 42.930 ;
      RECT 90.020 40.430 90.180 42.930 ;
      RECT 90.720 40.430 90.880 42.930 ;
      RECT 101.100 40.430 101.260 42.930 ;
      RECT 101.800 40.430 101.960 42.930 ;
      RECT 112.180 40.430 112.340 42.930 ;
      RECT 112.880 40.430 113.040 42.930 ;
      RECT 123.260 40.430 123.420 42.930 ;
      RECT 123.960 40.430 124.120 42.930 ;
      RECT 134.340 40.430 134.500 42.930 ;
      RECT 135.040 40.430 135.200 42.930 ;
      RECT 145.420 40.430 145.580 42.930 ;
      RECT 146.120 40.430 146.280 42.930 ;
      RECT 156.500 40.430 156.660 42.930 ;
      RECT 157.200 40.430 157.360 42.930 ;
      RECT 167.580 40.430 167.740 42.930 ;
      RECT 168.280 40.430 168.440 42.930 ;
      RECT 178.660 40.430 178.820 42.930 ;
      RECT 179.360 40.430 179.520 42.930 ;
      RECT 189.740 40.430 189.900 42.930 ;
      RECT 190.440 40.430 190.600 42.930 ;
      RECT 200.820 40.430 200.980 42.930 ;
      RECT 201.520 40.430 201.680 42.930 ;
      RECT 211.900 40.430 212.060 42.930 ;
      RECT 212.600 40.430 212.760 42.930 ;
      RECT 222.980 40.430 223.140 42.930 ;
      RECT 223.680 40.430 223.840 42.830 ;
      RECT 234.060 40.430 234.220 42.830 ;
      RECT 2.080 42.830 12.620 43.390 ;
      RECT 223.680 42.830 234.220 43.390 ;
      RECT 13.540 43.130 23.320 43.390 ;
      RECT 24.620 43.130 34.400 43.390 ;
      RECT 35.700 43.130 45.480 43.390 ;
      RECT 46.780 43.130 56.560 43.390 ;
      RECT 57.860 43.130 67.640 43.390 ;
      RECT 68.940 43.130 78.720 43.390 ;
      RECT 80.020 43.130 89.800 43.390 ;
      RECT 91.100 43.130 100.880 43.390 ;
      RECT 102.180 43.130 111.960 43.390 ;
      RECT 113.260 43.130 123.040 43.390 ;
      RECT 124.340 43.130 134.120 43.390 ;
      RECT 135.420 43.130 145.200 43.390 ;
      RECT 146.500 43.130 156.280 43.390 ;
      RECT 157.580 43.130 167.360 43.390 ;
      RECT 168.660 43.130 178.440 43.390 ;
      RECT 179.740 43.130 189.520 43.390 ;
      RECT 190.820 43.130 200.600 43.390 ;
      RECT 201.900 43.130 211.680 43.390 ;
      RECT 212.980 43.130 222.760 43.390 ;
      RECT 18.280 43.390 18.580 44.210 ;
      RECT 29.360 43.390 29.660 44.210 ;
      RECT 40.440 43.390 40.740 44.210 ;
      RECT 51.520 43.390 51.820 44.210 ;
      RECT 62.600 43.390 62.900 44.210 ;
      RECT 73.680 43.390 73.980 44.210 ;
      RECT 84.760 43.390 85.060 44.210 ;
      RECT 95.840 43.390 96.140 44.210 ;
      RECT 106.920 43.390 107.220 44.210 ;
      RECT 118.000 43.390 118.300 44.210 ;
      RECT 129.080 43.390 129.380 44.210 ;
      RECT 140.160 43.390 140.460 44.210 ;
      RECT 151.240 43.390 151.540 44.210 ;
      RECT 162.320 43.390 162.620 44.210 ;
      RECT 173.400 43.390 173.700 44.210 ;
      RECT 184.480 43.390 184.780 44.210 ;
      RECT 195.560 43.390 195.860 44.210 ;
      RECT 206.640 43.390 206.940 44.210 ;
      RECT 217.720 43.390 218.020 44.210 ;
      RECT 1.790 44.850 235.890 45.450 ;
      RECT 2.010 45.450 2.310 47.590 ;
      RECT 12.390 45.450 12.690 47.590 ;
      RECT 223.610 45.450 223.910 47.590 ;
      RECT 233.990 45.450 234.290 47.590 ;
      RECT 13.090 46.090 13.390 47.590 ;
      RECT 24.170 46.090 24.470 47.590 ;
      RECT 35.250 46.090 35.550 47.590 ;
      RECT 46.330 46.090 46.630 47.590 ;
      RECT 57.410 46.090 57.710 47.590 ;
      RECT 68.490 46.090 68.790 47.590 ;
      RECT 79.570 46.090 79.870 47.590 ;
      RECT 90.650 46.090 90.950 47.590 ;
      RECT 101.730 46.090 102.030 47.590 ;
      RECT 112.810 46.090 113.110 47.590 ;
      RECT 123.890 46.090 124.190 47.590 ;
      RECT 134.970 46.090 135.270 47.590 ;
      RECT 146.050 46.090 146.350 47.590 ;
      RECT 157.130 46.090 157.430 47.590 ;
      RECT 168.210 46.090 168.510 47.590 ;
      RECT 179.290 46.090 179.590 47.590 ;
      RECT 190.370 46.090 190.670 47.590 ;
      RECT 201.450 46.090 201.750 47.590 ;
      RECT 212.530 46.090 212.830 47.590 ;
      RECT 23.470 46.690 23.770 47.590 ;
      RECT 34.550 46.690 34.850 47.590 ;
      RECT 45.630 46.690 45.930 47.590 ;
      RECT 56.710 46.690 57.010 47.590 ;
      RECT 67.790 46.690 68.090 47.590 ;
      RECT 78.870 46.690 79.170 47.590 ;
      RECT 89.950 46.690 90.250 47.590 ;
      RECT 101.030 46.690 101.330 47.590 ;
      RECT 112.110 46.690 112.410 47.590 ;
      RECT 123.190 46.690 123.490 47.590 ;
      RECT 134.270 46.690 134.570 47.590 ;
      RECT 145.350 46.690 145.650 47.590 ;
      RECT 156.430 46.690 156.730 47.590 ;
      RECT 167.510 46.690 167.810 47.590 ;
      RECT 178.590 46.690 178.890 47.590 ;
      RECT 189.670 46.690 189.970 47.590 ;
      RECT 200.750 46.690 201.050 47.590 ;
      RECT 211.830 46.690 212.130 47.590 ;
      RECT 222.910 46.690 223.210 47.590 ;
      RECT 2.080 47.590 2.240 49.990 ;
      RECT 12.460 47.590 12.620 49.990 ;
      RECT 13.160 47.590 13.320 50.090 ;
      RECT 23.540 47.590 23.700 50.090 ;
      RECT 24.240 47.590 24.400 50.090 ;
      RECT 34.620 47.590 34.780 50.090 ;
      RECT 35.320 47.590 35.480 50.090 ;
      RECT 45.700 47.590 45.860 50.090 ;
      RECT 46.400 47.590 46.560 50.090 ;
      RECT 56.780 47.590 56.940 50.090 ;
      RECT 57.480 47.590 57.640 50.090 ;
      RECT 67.860 47.590 68.020 50.090 ;
      RECT 68.560 47.590 68.720 50.090 ;
      RECT 78.940 47.590 79.100 50.090 ;
      RECT 79.640 47.590 79.800 50.090 ;
      RECT 90.020 47.590 90.180 50.090 ;
      RECT 90.720 47.590 90.880 50.090 ;
      RECT 101.100 47.590 101.260 50.090 ;
      RECT 101.800 47.590 101.960 50.090 ;
      RECT 112.180 47.590 112.340 50.090 ;
      RECT 112.880 47.590 113.040 50.090 ;
      RECT 123.260 47.590 123.420 50.090 ;
      RECT 123.960 47.590 124.120 50.090 ;
      RECT 134.340 47.590 134.500 50.090 ;
      RECT 135.040 47.590 135.200 50.090 ;
      RECT 145.420 47.590 145.580 50.090 ;
      RECT 146.120 47.590 146.280 50.090 ;
      RECT 156.500 47.590 156.660 50.090 ;
      RECT 157.200 47.590 157.360 50.090 ;
      RECT 167.580 47.590 167.740 50.090 ;
      RECT 168.280 47.590 168.440 50.090 ;
      RECT 178.660 47.590 178.820 50.090 ;
      RECT 179.360 47.590 179.520 50.090 ;
      RECT 189.740 47.590 189.900 50.090 ;
      RECT 190.440 47.590 190.600 50.090 ;
      RECT 200.820 47.590 200.980 50.090 ;
      RECT 201.520 47.590 201.680 50.090 ;
      RECT 211.900 47.590 212.060 50.090 ;
      RECT 212.600 47.590 212.760 50.090 ;
      RECT 222.980 47.590 223.140 50.090 ;
      RECT 223.680 47.590 223.840 49.990 ;
      RECT 234.060 47.590 234.220 49.990 ;
      RECT 2.080 49.990 12.620 50.550 ;
      RECT 223.680 49.990 234.220 50.550 ;
      RECT 13.540 50.290 23.320 50.550 ;
      RECT 24.620 50.290 34.400 50.550 ;
      RECT 35.700 50.290 45.480 50.550 ;
      RECT 46.780 50.290 56.560 50.550 ;
      RECT 57.860 50.290 67.640 50.550 ;
      RECT 68.940 50.290 78.720 50.550 ;
      RECT 80.020 50.290 89.800 50.550 ;
      RECT 91.100 50.290 100.880 50.550 ;
      RECT 102.180 50.290 111.960 50.550 ;
      RECT 113.260 50.290 123.040 50.550 ;
      RECT 124.340 50.290 134.120 50.550 ;
      RECT 135.420 50.290 145.200 50.550 ;
      RECT 146.500 50.290 156.280 50.550 ;
      RECT 157.580 50.290 167.360 50.550 ;
      RECT 168.660 50.290 178.440 50.550 ;
      RECT 179.740 50.290 189.520 50.550 ;
      RECT 190.820 50.290 200.600 50.550 ;
      RECT 201.900 50.290 211.680 50.550 ;
      RECT 212.980 50.290 222.760 50.550 ;
      RECT 18.280 50.550 18.580 51.370 ;
      RECT 29.360 50.550 29.660 51.370 ;
      RECT 40.440 50.550 40.740 51.370 ;
      RECT 51.520 50.550 51.820 51.370 ;
      RECT 62.600 50.550 62.900 51.370 ;
      RECT 73.680 50.550 73.980 51.370 ;
      RECT 84.760 50.550 85.060 51.370 ;
      RECT 95.840 50.550 96.140 51.370 ;
      RECT 106.920 50.550 107.220 51.370 ;
      RECT 118.000 50.550 118.300 51.370 ;
      RECT 129.080 50.550 129.380 51.370 ;
      RECT 140.160 50.550 140.460 51.370 ;
      RECT 151.240 50.550 151.540 51.370 ;
      RECT 162.320 50.550 162.620 51.370 ;
      RECT 173.400 50.550 173.700 51.370 ;
      RECT 184.480 50.550 184.780 51.370 ;
      RECT 195.560 50.550 195.860 51.370 ;
      RECT 206.640 50.550 206.940 51.370 ;
      RECT 217.720 50.550 218.020 51.370 ;
      RECT 1.850 52.010 235.890 52.610 ;
      RECT 2.010 52.610 2.310 54.750 ;
      RECT 12.390 52.610 12.690 54.750 ;
      RECT 157.130 52.610 157.430 54.750 ;
      RECT 167.510 52.610 167.810 54.750 ;
      RECT 13.090 53.250 13.390 54.750 ;
      RECT 24.170 53.250 24.470 54.750 ;
      RECT 35.250 53.250 35.550 54.750 ;
      RECT 46.330 53.250 46.630 54.750 ;
      RECT 57.410 53.250 57.710 54.750 ;
      RECT 68.490 53.250 68.790 54.750 ;
      RECT 79.570 53.250 79.870 54.750 ;
      RECT 90.650 53.250 90.950 54.750 ;
      RECT 101.730 53.250 102.030 54.750 ;
      RECT 112.810 53.250 113.110 54.750 ;
      RECT 123.890 53.250 124.190 54.750 ;
      RECT 134.970 53.250 135.270 54.750 ;
      RECT 146.050 53.250 146.350 54.750 ;
      RECT 23.470 53.850 23.770 54.750 ;
      RECT 34.550 53.850 34.850 54.750 ;
      RECT 45.630 53.850 45.930 54.750 ;
      RECT 56.710 53.850 57.010 54.750 ;
      RECT 67.790 53.850 68.090 54.750 ;
      RECT 78.870 53.850 79.170 54.750 ;
      RECT 89.950 53.850 90.250 54.750 ;
      RECT 101.030 53.850 101.330 54.750 ;
      RECT 112.110 53.850 112.410 54.750 ;
      RECT 123.190 53.850 123.490 54.750 ;
      RECT 134.270 53.850 134.570 54.750 ;
      RECT 145.350 53.850 145.650 54.750 ;
      RECT 156.430 53.850 156.730 54.750 ;
      RECT 2.080 54.750 2.240 57.150 ;
      RECT 12.460 54.750 12.620 57.150 ;
      RECT 13.160 54.750 13.320 57.250 ;
      RECT 23.540 54.750 23.700 57.250 ;
      RECT 24.240 54.750 24.400 57.250 ;
      RECT 34.620 54.750 34.780 57.250 ;
      RECT 35.320 54.750 35.480 57.250 ;
      RECT 45.700 54.750 45.860 57.250 ;
      RECT 46.400 54.750 46.560 57.250 ;
      RECT 56.780 54.750 56.940 57.250 ;
      RECT 57.480 54.750 57.640 57.250 ;
      RECT 67.860 54.750 68.020 57.250 ;
      RECT 68.560 54.750 68.720 57.250 ;
      RECT 78.940 54.750 79.100 57.250 ;
      RECT 79.640 54.750 79.800 57.250 ;
      RECT 90.020 54.750 90.180 57.250 ;
      RECT 90.720 54.750 90.880 57.250 ;
      RECT 101.100 54.750 101.260 57.250 ;
      RECT 101.800 54.750 101.960 57.250 ;
      RECT 112.180 54.750 112.340 57.250 ;
      RECT 112.880 54.750 113.040 57.250 ;
      RECT 123.260 54.750 123.420 57.250 ;
      RECT 123.960 54.750 124.120 57.250 ;
      RECT 134.340 54.750 134.500 57.250 ;
      RECT 135.040 54.750 135.200 57.250 ;
      RECT 145.420 54.750 145.580 57.250 ;
      RECT 146.120 54.750 146.280 57.250 ;
      RECT 156.500 54.750 156.660 57.250 ;
      RECT 157.200 54.750 157.360 57.150 ;
      RECT 167.580 54.750 167.740 57.150 ;
      RECT 2.080 57.150 12.620 57.710 ;
      RECT 157.200 57.150 167.740 57.710 ;
      RECT 13.540 57.450 23.320 57.710 ;
      RECT 24.620 57.450 34.400 57.710 ;
      RECT 35.700 57.450 45.480 57.710 ;
      RECT 46.780 57.450 56.560 57.710 ;
      RECT 57.860 57.450 67.640 57.710 ;
      RECT 68.940 57.450 78.720 57.710 ;
      RECT 80.020 57.450 89.800 57.710 ;
      RECT 91.100 57.450 100.880 57.710 ;
      RECT 102.180 57.450 111.960 57.710 ;
      RECT 113.260 57.450 123.040 57.710 ;
      RECT 124.340 57.450 134.120 57.710 ;
      RECT 135.420 57.450 145.200 57.710 ;
      RECT 146.500 57.450 156.280 57.710 ;
      RECT 18.280 57.710 18.580 58.530 ;
      RECT 29.360 57.710 29.660 58.530 ;
      RECT 40.440 57.710 40.740 58.530 ;
      RECT 51.520 57.710 51.820 58.530 ;
      RECT 62.600 57.710 62.900 58.530 ;
      RECT 73.680 57.710 73.980 58.530 ;
      RECT 84.760 57.710 85.060 58.530 ;
      RECT 95.840 57.710 96.140 58.530 ;
      RECT 106.920 57.710 107.220 58.530 ;
      RECT 118.000 57.710 118.300 58.530 ;
      RECT 129.080 57.710 129.380 58.530 ;
      RECT 140.160 57.710 140.460 58.530 ;
      RECT 151.240 57.710 151.540 58.530 ;
      RECT 0.030 59.830 248.070 60.710 ;
    LAYER Metal2 ;
      RECT 235.540 0.270 235.940 0.670 ;
      RECT 235.540 1.950 235.940 2.350 ;
      RECT 2.010 3.090 237.290 3.390 ;
      RECT 2.010 3.690 237.990 3.990 ;
      RECT 2.010 4.290 238.690 4.590 ;
      RECT 2.010 4.890 239.390 5.190 ;
      RECT 2.010 5.490 240.090 5.790 ;
      RECT 2.010 6.090 240.790 6.390 ;
      RECT 2.010 6.690 241.490 6.990 ;
      RECT 2.010 7.290 242.190 7.590 ;
      RECT 2.010 7.890 242.890 8.190 ;
      RECT 2.010 8.490 243.590 8.790 ;
      RECT 2.010 12.870 236.590 13.170 ;
      RECT 235.540 13.910 235.940 14.310 ;
      RECT 2.010 15.050 244.290 15.350 ;
      RECT 2.010 15.650 244.990 15.950 ;
      RECT 2.010 16.250 242.890 16.550 ;
      RECT 2.010 16.850 243.590 17.150 ;
      RECT 2.010 21.230 236.590 21.530 ;
      RECT 235.540 22.270 235.940 22.670 ;
      RECT 2.010 23.410 244.290 23.710 ;
      RECT 2.010 24.010 244.990 24.310 ;
      RECT 2.010 28.390 236.590 28.690 ;
      RECT 235.540 29.430 235.940 29.830 ;
      RECT 2.010 30.570 245.690 30.870 ;
      RECT 2.010 31.170 246.390 31.470 ;
      RECT 2.010 31.770 244.290 32.070 ;
      RECT 2.010 32.370 244.990 32.670 ;
      RECT 2.010 36.750 236.590 37.050 ;
      RECT 235.540 37.790 235.940 38.190 ;
      RECT 2.010 38.930 245.690 39.230 ;
      RECT 2.010 39.530 246.390 39.830 ;
      RECT 2.010 43.910 236.590 44.210 ;
      RECT 235.540 44.950 235.940 45.350 ;
      RECT 2.010 46.090 245.690 46.390 ;
      RECT 2.010 46.690 246.390 46.990 ;
      RECT 2.010 51.070 236.590 51.370 ;
      RECT 235.540 52.110 235.940 52.510 ;
      RECT 2.010 53.250 245.690 53.550 ;
      RECT 2.010 53.850 246.390 54.150 ;
      RECT 2.010 58.230 236.590 58.530 ;
  END
END devices_dac_cascodes

END LIBRARY
