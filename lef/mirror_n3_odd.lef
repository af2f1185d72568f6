VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO mirror_n3_odd
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mirror_n3_odd 0 0 ;
  SIZE 46.905 BY 9.675 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 41.395 0.270 41.695 7.965 ;
    END
  END VSS
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 42.095 1.710 42.395 7.965 ;
    END
  END G
  PIN REF
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 42.795 1.710 43.095 7.965 ;
    END
  END REF
  PIN D0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 43.495 1.710 43.795 7.965 ;
    END
  END D0
  PIN D1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 44.195 1.710 44.495 7.965 ;
    END
  END D1
  PIN D2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 44.895 1.710 45.195 7.965 ;
    END
  END D2
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.030 46.875 0.910 ;
      RECT 0.030 0.910 0.910 8.765 ;
      RECT 45.995 0.910 46.875 8.765 ;
      RECT 1.850 1.850 41.695 2.450 ;
      RECT 2.010 2.450 2.270 4.435 ;
      RECT 2.640 2.450 5.145 3.320 ;
      RECT 6.165 2.450 8.670 3.320 ;
      RECT 9.690 2.450 12.195 3.320 ;
      RECT 13.215 2.450 15.720 3.320 ;
      RECT 16.740 2.450 19.245 3.320 ;
      RECT 20.265 2.450 22.770 3.320 ;
      RECT 23.790 2.450 26.295 3.320 ;
      RECT 27.315 2.450 29.820 3.320 ;
      RECT 30.840 2.450 33.345 3.320 ;
      RECT 34.365 2.450 36.870 3.320 ;
      RECT 37.260 2.450 37.520 4.435 ;
      RECT 37.890 2.450 40.395 3.320 ;
      RECT 5.535 3.430 5.795 5.565 ;
      RECT 9.060 3.430 9.320 5.565 ;
      RECT 12.585 3.430 12.845 5.565 ;
      RECT 16.110 3.430 16.370 5.565 ;
      RECT 19.635 3.430 19.895 5.565 ;
      RECT 23.160 3.430 23.420 5.565 ;
      RECT 26.685 3.430 26.945 5.565 ;
      RECT 30.210 3.430 30.470 5.565 ;
      RECT 33.735 3.430 33.995 5.565 ;
      RECT 2.010 4.435 5.145 4.595 ;
      RECT 6.165 4.435 8.670 4.595 ;
      RECT 9.690 4.435 12.195 4.595 ;
      RECT 13.215 4.435 15.720 4.595 ;
      RECT 16.740 4.435 19.245 4.595 ;
      RECT 20.265 4.435 22.770 4.595 ;
      RECT 23.790 4.435 26.295 4.595 ;
      RECT 27.315 4.435 29.820 4.595 ;
      RECT 30.840 4.435 33.345 4.595 ;
      RECT 34.365 4.435 36.870 4.595 ;
      RECT 37.260 4.435 40.395 4.595 ;
      RECT 7.265 4.595 7.565 6.165 ;
      RECT 10.790 4.595 11.090 7.965 ;
      RECT 14.315 4.595 14.615 7.365 ;
      RECT 17.845 4.595 18.145 7.965 ;
      RECT 21.370 4.595 21.670 6.765 ;
      RECT 24.890 4.595 25.190 7.965 ;
      RECT 28.420 4.595 28.720 7.365 ;
      RECT 31.940 4.595 32.240 7.965 ;
      RECT 35.470 4.595 35.770 6.165 ;
      RECT 0.030 8.765 46.875 9.645 ;
    LAYER Metal2 ;
      RECT 41.345 0.270 41.745 0.670 ;
      RECT 41.345 1.950 41.745 2.350 ;
      RECT 2.010 5.265 45.195 5.565 ;
      RECT 2.010 5.865 45.195 6.165 ;
      RECT 2.010 6.465 45.195 6.765 ;
      RECT 2.010 7.065 45.195 7.365 ;
      RECT 2.010 7.665 45.195 7.965 ;
  END
END mirror_n3_odd

END LIBRARY
