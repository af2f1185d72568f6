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
        RECT 2.410 2.410 3.410 6.910 ;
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
        RECT 0.030 0.030 9.470 0.910 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.910 0.910 8.410 ;
      RECT 8.590 0.910 9.470 8.410 ;
      RECT 0.030 8.410 9.470 9.290 ;
  END
END guard_ring_nwell

END LIBRARY
