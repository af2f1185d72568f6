VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO cap_3p
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cap_3p 0 0 ;
  SIZE 17.020 BY 17.020 ;
  PIN V1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 2.450 2.450 14.570 14.570 ;
    END
  END V1
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 16.990 0.910 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.910 0.910 16.110 ;
      RECT 16.110 0.910 16.990 16.110 ;
      RECT 0.030 16.110 16.990 16.990 ;
    LAYER Metal2 ;
      RECT 2.310 0.270 2.710 0.670 ;
      RECT 3.310 0.270 3.710 0.670 ;
      RECT 4.310 0.270 4.710 0.670 ;
      RECT 5.310 0.270 5.710 0.670 ;
      RECT 6.310 0.270 6.710 0.670 ;
      RECT 7.310 0.270 7.710 0.670 ;
      RECT 8.310 0.270 8.710 0.670 ;
      RECT 9.310 0.270 9.710 0.670 ;
      RECT 10.310 0.270 10.710 0.670 ;
      RECT 11.310 0.270 11.710 0.670 ;
      RECT 12.310 0.270 12.710 0.670 ;
      RECT 13.310 0.270 13.710 0.670 ;
      RECT 14.310 0.270 14.710 0.670 ;
    LAYER Metal3 ;
      RECT 2.310 0.270 2.710 0.670 ;
      RECT 3.310 0.270 3.710 0.670 ;
      RECT 4.310 0.270 4.710 0.670 ;
      RECT 5.310 0.270 5.710 0.670 ;
      RECT 6.310 0.270 6.710 0.670 ;
      RECT 7.310 0.270 7.710 0.670 ;
      RECT 8.310 0.270 8.710 0.670 ;
      RECT 9.310 0.270 9.710 0.670 ;
      RECT 10.310 0.270 10.710 0.670 ;
      RECT 11.310 0.270 11.710 0.670 ;
      RECT 12.310 0.270 12.710 0.670 ;
      RECT 13.310 0.270 13.710 0.670 ;
      RECT 14.310 0.270 14.710 0.670 ;
    LAYER Metal4 ;
      RECT 2.310 0.270 2.710 0.670 ;
      RECT 3.310 0.270 3.710 0.670 ;
      RECT 4.310 0.270 4.710 0.670 ;
      RECT 5.310 0.270 5.710 0.670 ;
      RECT 6.310 0.270 6.710 0.670 ;
      RECT 7.310 0.270 7.710 0.670 ;
      RECT 8.310 0.270 8.710 0.670 ;
      RECT 9.310 0.270 9.710 0.670 ;
      RECT 10.310 0.270 10.710 0.670 ;
      RECT 11.310 0.270 11.710 0.670 ;
      RECT 12.310 0.270 12.710 0.670 ;
      RECT 13.310 0.270 13.710 0.670 ;
      RECT 14.310 0.270 14.710 0.670 ;
    LAYER Metal5 ;
      RECT 1.910 0.030 15.110 15.110 ;
  END
END cap_3p

END LIBRARY
