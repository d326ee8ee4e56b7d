# Made by make cells (python -m ucml.build); do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ucml_bias
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 41.28 BY 23.1 ;
  SYMMETRY X Y ;
  SITE ucml_site ;
  PIN IREF
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 2.54 7.83 2.74 11.875 ;
    END
  END IREF
  PIN VBN
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 4.52 41.28 4.72 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 21.48 41.28 23.1 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 41.28 1.62 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.185 1.62 0.785 4.99 ;
      RECT 1.01 1.62 1.3 4.255 ;
      RECT 2.77 1.62 3.06 4.255 ;
      RECT 3.285 1.62 3.885 4.99 ;
      RECT 4.255 1.62 4.855 16.22 ;
      RECT 5.08 1.62 5.37 13.93 ;
      RECT 6.46 1.62 6.75 13.93 ;
      RECT 7.84 1.62 8.13 13.93 ;
      RECT 9.22 1.62 9.51 13.93 ;
      RECT 10.6 1.62 10.89 13.93 ;
      RECT 11.98 1.62 12.27 13.93 ;
      RECT 13.36 1.62 13.65 13.93 ;
      RECT 14.74 1.62 15.03 13.93 ;
      RECT 16.12 1.62 16.41 13.93 ;
      RECT 17.5 1.62 17.79 13.93 ;
      RECT 18.88 1.62 19.17 13.93 ;
      RECT 20.26 1.62 20.55 13.93 ;
      RECT 21.64 1.62 21.93 13.93 ;
      RECT 23.02 1.62 23.31 13.93 ;
      RECT 24.4 1.62 24.69 13.93 ;
      RECT 25.78 1.62 26.07 13.93 ;
      RECT 27.16 1.62 27.45 13.93 ;
      RECT 28.54 1.62 28.83 13.93 ;
      RECT 29.92 1.62 30.21 13.93 ;
      RECT 31.3 1.62 31.59 13.93 ;
      RECT 32.68 1.62 32.97 13.93 ;
      RECT 34.06 1.62 34.35 13.93 ;
      RECT 35.44 1.62 35.73 13.93 ;
      RECT 36.82 1.62 37.11 13.93 ;
      RECT 38.2 1.62 38.49 13.93 ;
      RECT 39.58 1.62 39.87 13.93 ;
      RECT 40.495 1.62 41.095 16.22 ;
      RECT 1.89 2.295 2.18 4.255 ;
      RECT 2.015 4.46 2.305 4.475 ;
      RECT 1.365 4.475 2.705 4.765 ;
      RECT 2.015 4.765 2.305 4.78 ;
      RECT 0.185 4.99 3.885 5.59 ;
      RECT 0.185 5.59 0.785 5.96 ;
      RECT 0.185 5.96 3.885 6.56 ;
      RECT 0.185 6.56 0.785 10.605 ;
      RECT 3.285 6.56 3.885 10.605 ;
      RECT 1.01 6.91 1.3 8.07 ;
      RECT 1.52 6.91 1.81 8.07 ;
      RECT 1.35 8.275 1.64 8.595 ;
      RECT 0.185 10.605 3.885 11.205 ;
      RECT 0.185 11.205 0.785 16.82 ;
      RECT 2.495 11.715 2.785 11.745 ;
      RECT 2.26 11.745 3.02 12.005 ;
      RECT 2.495 12.005 2.785 12.035 ;
      RECT 5.855 14.135 6.145 14.15 ;
      RECT 5.435 14.15 39.515 14.44 ;
      RECT 5.855 14.44 6.145 14.455 ;
      RECT 4.255 16.22 41.095 16.82 ;
      RECT 2.495 16.675 2.785 16.705 ;
      RECT 2.26 16.705 3.02 16.965 ;
      RECT 2.495 16.965 2.785 16.995 ;
    LAYER Metal2 ;
      RECT 1.01 3.87 2.18 4.16 ;
      RECT 1.055 4.16 1.255 6.91 ;
      RECT 2.015 4.37 2.305 4.87 ;
      RECT 5.855 4.37 6.145 4.87 ;
      RECT 5.9 4.87 6.1 14.045 ;
      RECT 1.01 6.91 1.3 7.2 ;
      RECT 1.52 7.685 2.785 7.83 ;
      RECT 1.52 7.83 2.54 7.975 ;
      RECT 2.74 7.83 2.785 7.975 ;
      RECT 1.35 8.185 1.64 8.685 ;
      RECT 1.395 8.685 1.595 22.04 ;
      RECT 2.495 11.625 2.54 11.875 ;
      RECT 2.74 11.625 2.785 11.875 ;
      RECT 2.495 11.875 2.785 12.125 ;
      RECT 5.855 14.045 6.145 14.545 ;
      RECT 5.9 14.545 6.1 16.735 ;
      RECT 2.495 16.585 2.785 16.735 ;
      RECT 2.495 16.735 6.1 16.935 ;
      RECT 2.495 16.935 2.785 17.085 ;
      RECT 1.35 22.04 1.64 22.54 ;
    LAYER Metal3 ;
      RECT 2.015 4.37 2.305 4.52 ;
      RECT 5.855 4.37 6.145 4.52 ;
      RECT 2.015 4.72 2.305 4.87 ;
      RECT 5.855 4.72 6.145 4.87 ;
  END
END ucml_bias

END LIBRARY
