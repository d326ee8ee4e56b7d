# Made by make cells (python -m ucml.build); do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ucml_latch
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 16.8 BY 23.1 ;
  SYMMETRY X Y ;
  SITE ucml_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.86 9.59 7.06 10.3 ;
    END
  END CLK
  PIN CLK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.78 9.59 8.98 10.3 ;
    END
  END CLK_N
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.54 15.205 2.74 15.915 ;
    END
  END D
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.46 15.205 4.66 15.915 ;
    END
  END D_N
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.34 14.745 7.54 17.655 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.06 14.745 2.26 17.655 ;
    END
  END Q_N
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 4.52 16.8 4.72 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 21.48 16.8 23.1 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 16.8 1.62 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.185 1.62 0.915 4.99 ;
      RECT 2.975 1.62 3.265 4.255 ;
      RECT 4.735 1.62 5.025 4.255 ;
      RECT 6.495 1.62 6.785 4.255 ;
      RECT 8.255 1.62 8.545 4.255 ;
      RECT 10.015 1.62 10.305 4.255 ;
      RECT 11.775 1.62 12.065 4.255 ;
      RECT 13.535 1.62 13.825 4.255 ;
      RECT 15.885 1.62 16.615 4.99 ;
      RECT 3.855 2.295 4.145 4.255 ;
      RECT 5.615 2.295 5.905 4.255 ;
      RECT 7.375 2.295 7.665 4.255 ;
      RECT 9.135 2.295 9.425 4.255 ;
      RECT 10.895 2.295 11.185 4.255 ;
      RECT 12.655 2.295 12.945 4.255 ;
      RECT 3.33 4.46 3.62 4.475 ;
      RECT 13.18 4.46 13.47 4.475 ;
      RECT 3.33 4.475 13.47 4.765 ;
      RECT 3.33 4.765 3.62 4.78 ;
      RECT 13.18 4.765 13.47 4.78 ;
      RECT 0.185 4.99 16.615 5.59 ;
      RECT 0.185 5.59 0.785 5.96 ;
      RECT 16.015 5.59 16.615 5.96 ;
      RECT 0.185 5.96 16.615 6.56 ;
      RECT 0.185 6.56 0.915 10.605 ;
      RECT 15.885 6.56 16.615 10.605 ;
      RECT 4.255 6.91 4.545 9.37 ;
      RECT 4.765 6.91 5.055 9.37 ;
      RECT 5.275 6.91 5.565 9.37 ;
      RECT 5.785 6.91 6.075 9.37 ;
      RECT 6.295 6.91 6.585 9.37 ;
      RECT 6.805 6.91 7.095 9.37 ;
      RECT 7.315 6.91 7.605 9.37 ;
      RECT 8.175 6.91 8.465 9.37 ;
      RECT 8.685 6.91 8.975 9.37 ;
      RECT 9.195 6.91 9.485 9.37 ;
      RECT 9.705 6.91 9.995 9.37 ;
      RECT 10.215 6.91 10.505 9.37 ;
      RECT 10.725 6.91 11.015 9.37 ;
      RECT 11.235 6.91 11.525 9.37 ;
      RECT 11.745 6.91 12.035 9.37 ;
      RECT 12.255 6.91 12.545 9.37 ;
      RECT 6.815 9.575 7.105 9.59 ;
      RECT 8.735 9.575 9.025 9.59 ;
      RECT 4.61 9.59 7.25 9.88 ;
      RECT 8.53 9.59 12.19 9.88 ;
      RECT 6.815 9.88 7.105 9.895 ;
      RECT 8.735 9.88 9.025 9.895 ;
      RECT 0.185 10.605 16.615 11.205 ;
      RECT 0.185 11.205 0.785 11.575 ;
      RECT 16.015 11.205 16.615 11.575 ;
      RECT 0.185 11.575 7.195 12.175 ;
      RECT 7.565 11.575 16.615 12.175 ;
      RECT 0.185 12.175 0.915 16.22 ;
      RECT 6.595 12.175 7.195 16.22 ;
      RECT 7.565 12.175 8.165 16.22 ;
      RECT 15.885 12.175 16.615 16.22 ;
      RECT 1.14 12.525 1.43 14.985 ;
      RECT 1.65 12.525 1.94 14.985 ;
      RECT 2.16 12.525 2.45 14.985 ;
      RECT 2.67 12.525 2.96 14.985 ;
      RECT 3.18 12.525 3.47 14.985 ;
      RECT 4.04 12.525 4.33 14.985 ;
      RECT 4.55 12.525 4.84 14.985 ;
      RECT 5.06 12.525 5.35 14.985 ;
      RECT 5.57 12.525 5.86 14.985 ;
      RECT 6.08 12.525 6.37 14.985 ;
      RECT 8.39 12.525 8.68 14.985 ;
      RECT 8.9 12.525 9.19 14.985 ;
      RECT 9.41 12.525 9.7 14.985 ;
      RECT 9.92 12.525 10.21 14.985 ;
      RECT 10.43 12.525 10.72 14.985 ;
      RECT 10.94 12.525 11.23 14.985 ;
      RECT 11.45 12.525 11.74 14.985 ;
      RECT 12.31 12.525 12.6 14.985 ;
      RECT 12.82 12.525 13.11 14.985 ;
      RECT 13.33 12.525 13.62 14.985 ;
      RECT 13.84 12.525 14.13 14.985 ;
      RECT 14.35 12.525 14.64 14.985 ;
      RECT 14.86 12.525 15.15 14.985 ;
      RECT 15.37 12.525 15.66 14.985 ;
      RECT 2.495 15.19 2.785 15.205 ;
      RECT 4.415 15.19 4.705 15.205 ;
      RECT 10.655 15.19 10.945 15.205 ;
      RECT 13.055 15.19 13.345 15.205 ;
      RECT 1.495 15.205 3.115 15.495 ;
      RECT 4.395 15.205 6.015 15.495 ;
      RECT 8.745 15.205 11.385 15.495 ;
      RECT 12.665 15.205 15.305 15.495 ;
      RECT 2.495 15.495 2.785 15.51 ;
      RECT 4.415 15.495 4.705 15.51 ;
      RECT 10.655 15.495 10.945 15.51 ;
      RECT 13.055 15.495 13.345 15.51 ;
      RECT 0.185 16.22 7.195 16.82 ;
      RECT 7.565 16.22 16.615 16.82 ;
      RECT 7.295 17.04 13.345 17.25 ;
      RECT 2.015 17.495 2.305 17.525 ;
      RECT 7.295 17.495 7.585 17.525 ;
      RECT 1.78 17.525 2.54 17.785 ;
      RECT 7.06 17.525 7.82 17.785 ;
      RECT 2.015 17.785 2.305 17.815 ;
      RECT 7.295 17.785 7.585 17.815 ;
    LAYER Metal2 ;
      RECT 3.855 3.87 12.945 4.16 ;
      RECT 8.3 4.16 8.5 6.91 ;
      RECT 3.33 4.37 3.62 4.87 ;
      RECT 13.18 4.37 13.47 4.87 ;
      RECT 4.255 6.91 12.545 7.2 ;
      RECT 4.765 8.985 7.095 9.275 ;
      RECT 8.685 8.985 12.035 9.275 ;
      RECT 4.94 9.275 5.14 12.525 ;
      RECT 11.66 9.275 11.86 12.525 ;
      RECT 6.815 9.485 7.105 9.59 ;
      RECT 8.735 9.485 9.025 9.59 ;
      RECT 6.815 9.59 6.86 9.985 ;
      RECT 7.06 9.59 7.105 9.985 ;
      RECT 8.735 9.59 8.78 9.985 ;
      RECT 8.98 9.59 9.025 9.985 ;
      RECT 1.14 12.525 6.37 12.815 ;
      RECT 8.39 12.525 15.66 12.815 ;
      RECT 1.65 14.6 2.96 14.745 ;
      RECT 4.55 14.6 11.23 14.745 ;
      RECT 12.82 14.6 15.15 14.89 ;
      RECT 1.65 14.745 2.06 14.89 ;
      RECT 2.26 14.745 2.96 14.89 ;
      RECT 4.55 14.745 7.34 14.89 ;
      RECT 7.54 14.745 11.23 14.89 ;
      RECT 14.54 14.89 14.74 18.115 ;
      RECT 2.495 15.1 2.785 15.205 ;
      RECT 4.415 15.1 4.705 15.205 ;
      RECT 10.655 15.1 10.945 15.6 ;
      RECT 13.055 15.1 13.345 15.6 ;
      RECT 2.495 15.205 2.54 15.6 ;
      RECT 2.74 15.205 2.785 15.6 ;
      RECT 4.415 15.205 4.46 15.6 ;
      RECT 4.66 15.205 4.705 15.6 ;
      RECT 10.7 15.6 10.9 18.115 ;
      RECT 13.1 15.6 13.3 17 ;
      RECT 7.295 17 7.34 17.655 ;
      RECT 7.54 17 7.585 17.655 ;
      RECT 13.055 17 13.345 17.29 ;
      RECT 2.015 17.405 2.06 17.655 ;
      RECT 2.26 17.405 2.305 17.655 ;
      RECT 2.015 17.655 2.305 17.905 ;
      RECT 7.295 17.655 7.585 17.905 ;
      RECT 2.06 17.905 2.26 18.115 ;
      RECT 2.06 18.115 14.74 18.315 ;
    LAYER Metal3 ;
      RECT 3.33 4.37 3.62 4.52 ;
      RECT 13.18 4.37 13.47 4.52 ;
      RECT 3.33 4.72 3.62 4.87 ;
      RECT 13.18 4.72 13.47 4.87 ;
  END
END ucml_latch

END LIBRARY
