# Made by make (python -m ucml.build); do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ucml_bias
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 5.76 BY 26.88 ;
  SYMMETRY X Y ;
  SITE ucml_site ;
  PIN IREF
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 2.06 6.455 2.26 10.2 ;
    END
  END IREF
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 7.04 5.76 7.24 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 22.58 5.76 26.88 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 5.76 4.3 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.19 4.3 0.855 7.51 ;
      RECT 1.855 4.3 2.145 6.775 ;
      RECT 3.615 4.3 3.905 6.775 ;
      RECT 4.905 4.3 5.57 7.51 ;
      RECT 2.735 4.815 3.025 6.775 ;
      RECT 3.26 6.98 3.55 6.995 ;
      RECT 2.21 6.995 3.55 7.285 ;
      RECT 3.26 7.285 3.55 7.3 ;
      RECT 0.19 7.51 5.57 8.11 ;
      RECT 2.015 10.04 2.305 10.07 ;
      RECT 1.78 10.07 2.54 10.33 ;
      RECT 2.015 10.33 2.305 10.36 ;
      RECT 2.495 17.4 2.785 17.43 ;
      RECT 1.78 17.43 2.785 17.69 ;
      RECT 2.495 17.69 2.785 17.72 ;
    LAYER Metal2 ;
      RECT 1.735 6.31 3.025 6.455 ;
      RECT 1.735 6.455 2.06 6.6 ;
      RECT 2.26 6.455 3.025 6.6 ;
      RECT 2.495 6.89 2.785 7.39 ;
      RECT 3.26 6.89 3.55 7.39 ;
      RECT 2.54 7.39 2.74 17.31 ;
      RECT 2.015 9.95 2.06 10.2 ;
      RECT 2.26 9.95 2.305 10.2 ;
      RECT 2.015 10.2 2.305 10.45 ;
      RECT 2.495 17.31 2.785 17.81 ;
    LAYER Metal3 ;
      RECT 2.495 6.89 2.785 7.04 ;
      RECT 3.26 6.89 3.55 7.04 ;
      RECT 2.495 7.24 2.785 7.39 ;
      RECT 3.26 7.24 3.55 7.39 ;
  END
END ucml_bias

END LIBRARY
