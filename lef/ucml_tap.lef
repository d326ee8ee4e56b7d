# Made by make cells (python -m ucml.build); do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ucml_tap
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 23.1 ;
  SYMMETRY X Y ;
  SITE ucml_site ;
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 4.52 1.44 4.72 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 21.48 1.44 23.1 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 1.44 1.62 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.42 1.62 1.02 16.82 ;
  END
END ucml_tap

END LIBRARY
