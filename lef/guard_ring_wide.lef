VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO guard_ring_wide
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN guard_ring_wide 0 0 ;
  SIZE 17.195 BY 13.600 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 3.290 3.290 4.290 10.310 ;
    END
  END VDD
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.360 3.390 5.520 9.910 ;
    END
  END S
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 13.675 3.390 13.835 9.910 ;
    END
  END D
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.725 10.110 13.465 10.370 ;
    END
  END G
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 17.165 1.790 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.030 1.790 1.790 11.810 ;
      RECT 15.405 1.790 17.165 11.810 ;
      RECT 0.030 11.810 17.165 13.570 ;
  END
END guard_ring_wide

END LIBRARY
