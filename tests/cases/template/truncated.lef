VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ucml_buf_x1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 12.96 BY 23.1 ;
  SITE ucml_site ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 12.96 1.62 ;
