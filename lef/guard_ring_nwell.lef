VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO guard_ring_nwell
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN guard_ring_nwell 0 0 ;
  SIZE 9.500 BY 9.320 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 2.550 2.550 3.270 6.770 ;
    END
  END VDD
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.480 2.510 4.640 6.510 ;
    END
  END S
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.860 2.510 7.020 6.510 ;
    END
  END D
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.770 6.710 6.730 6.970 ;
    END
  END G
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.170 0.170 9.330 0.770 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.170 0.770 0.770 8.550 ;
      RECT 8.730 0.770 9.330 8.550 ;
      RECT 2.490 2.490 3.330 2.550 ;
      RECT 2.490 2.550 2.550 6.770 ;
      RECT 3.270 2.550 3.330 6.770 ;
      RECT 2.490 6.770 3.330 6.830 ;
      RECT 0.170 8.550 9.330 9.150 ;
  END
END guard_ring_nwell

END LIBRARY
