VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ucml_buf_x1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SITE ucml_site ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 12.96 1.62 ;
    END
  END VSS
END ucml_buf_x1

END LIBRARY
