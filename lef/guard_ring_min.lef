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
        RECT 0.030 0.030 4.400 0.810 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.810 0.810 3.790 ;
      RECT 3.620 0.810 4.400 3.790 ;
      RECT 0.030 3.790 4.400 4.570 ;
  END
END guard_ring_min

END LIBRARY
