VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO guard_ring_min
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN guard_ring_min 0 0 ;
  SIZE 4.430 BY 4.600 ;
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.880 1.710 2.040 2.310 ;
    END
  END S
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.390 1.710 2.550 2.310 ;
    END
  END D
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.035 2.510 2.395 2.770 ;
    END
  END G
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.170 0.170 4.260 0.670 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.265 0.120 4.165 0.170 ;
      RECT 0.170 0.670 4.260 0.720 ;
      RECT 0.170 0.720 0.670 3.880 ;
      RECT 3.760 0.720 4.260 3.880 ;
      RECT 0.170 3.880 4.260 4.430 ;
      RECT 0.265 4.430 4.165 4.480 ;
  END
END guard_ring_min

END LIBRARY
