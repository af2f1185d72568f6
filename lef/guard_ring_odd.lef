VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO guard_ring_odd
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN guard_ring_odd 0 0 ;
  SIZE 14.175 BY 6.565 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 2.415 2.415 3.415 4.150 ;
    END
  END VDD
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.485 2.515 4.645 3.750 ;
    END
  END S
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.530 2.515 11.690 3.750 ;
    END
  END D
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.895 3.950 11.275 4.210 ;
    END
  END G
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 14.145 0.915 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.915 0.915 5.650 ;
      RECT 13.260 0.915 14.145 5.650 ;
      RECT 0.030 5.650 14.145 6.535 ;
  END
END guard_ring_odd

END LIBRARY
