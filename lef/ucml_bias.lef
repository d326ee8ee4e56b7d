# Made by make (python -m ucml.build); do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ucml_bias
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 4.32 BY 26.88 ;
  SYMMETRY X Y ;
  SITE ucml_site ;
  PIN IREF
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 2.06 6.535 2.26 8.78 ;
    END
  END IREF
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 7.04 4.32 7.24 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 22.585 4.32 26.88 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 4.32 4.295 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.185 4.295 0.91 7.51 ;
      RECT 1.135 4.295 1.425 6.775 ;
      RECT 2.895 4.295 3.185 6.775 ;
      RECT 3.41 4.295 4.135 7.51 ;
      RECT 2.015 4.815 2.305 6.775 ;
      RECT 2.495 6.98 2.785 6.995 ;
      RECT 1.49 6.995 2.83 7.285 ;
      RECT 2.495 7.285 2.785 7.3 ;
      RECT 0.185 7.51 4.135 8.11 ;
      RECT 2.015 8.62 2.305 8.65 ;
      RECT 1.78 8.65 2.54 8.91 ;
      RECT 2.015 8.91 2.305 8.94 ;
      RECT 2.495 15.98 2.785 16.01 ;
      RECT 1.78 16.01 2.785 16.27 ;
      RECT 2.495 16.27 2.785 16.3 ;
    LAYER Metal2 ;
      RECT 2.015 6.39 2.305 6.535 ;
      RECT 2.015 6.535 2.06 6.68 ;
      RECT 2.26 6.535 2.305 6.68 ;
      RECT 2.495 6.89 2.785 7.39 ;
      RECT 2.54 7.39 2.74 15.89 ;
      RECT 2.015 8.53 2.06 8.78 ;
      RECT 2.26 8.53 2.305 8.78 ;
      RECT 2.015 8.78 2.305 9.03 ;
      RECT 2.495 15.89 2.785 16.39 ;
    LAYER Metal3 ;
      RECT 2.495 6.89 2.785 7.04 ;
      RECT 2.495 7.24 2.785 7.39 ;
  END
END ucml_bias

END LIBRARY
