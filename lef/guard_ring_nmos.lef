VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO guard_ring_nmos
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN guard_ring_nmos 0 0 ;
  SIZE 5.500 BY 6.500 ;
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.980 2.110 2.140 4.110 ;
    END
  END S
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.360 2.110 3.520 4.110 ;
    END
  END D
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.280 4.310 3.220 4.570 ;
    END
  END G
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 5.470 0.910 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.910 0.910 5.590 ;
      RECT 4.590 0.910 5.470 5.590 ;
      RECT 0.030 5.590 5.470 6.470 ;
  END
END guard_ring_nmos

END LIBRARY
