# Two-site cell of known size
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ucml_known
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 0.96 BY 23.1 ;
  SYMMETRY X Y ;
  SITE ucml_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.14 10 0.34 10.71 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.62 10 0.82 10.71 ;
    END
  END A_N
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 4.52 0.96 4.72 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 21.48 0.96 23.1 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 0.96 1.62 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.185 1.62 0.83 4.99 ;
  END
END ucml_known

END LIBRARY
