# Made by make cells (python -m ucml.build); do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ucml_latch
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 20.64 BY 23.1 ;
  SYMMETRY X Y ;
  SITE ucml_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.26 9.59 9.46 10.3 ;
    END
  END CLK
  PIN CLK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 11.18 9.59 11.38 10.3 ;
    END
  END CLK_N
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.5 15.205 3.7 15.915 ;
    END
  END D
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.42 15.205 5.62 15.915 ;
    END
  END D_N
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.26 14.745 9.46 17.655 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.58 14.745 1.78 17.655 ;
    END
  END Q_N
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 4.52 20.64 4.72 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 21.48 20.64 23.1 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 20.64 1.62 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.185 1.62 0.795 4.99 ;
      RECT 4.895 1.62 5.185 4.255 ;
      RECT 6.655 1.62 6.945 4.255 ;
      RECT 8.415 1.62 8.705 4.255 ;
      RECT 10.175 1.62 10.465 4.255 ;
      RECT 11.935 1.62 12.225 4.255 ;
      RECT 13.695 1.62 13.985 4.255 ;
      RECT 15.455 1.62 15.745 4.255 ;
      RECT 19.845 1.62 20.455 4.99 ;
      RECT 5.775 2.295 6.065 4.255 ;
      RECT 7.535 2.295 7.825 4.255 ;
      RECT 9.295 2.295 9.585 4.255 ;
      RECT 11.055 2.295 11.345 4.255 ;
      RECT 12.815 2.295 13.105 4.255 ;
      RECT 14.575 2.295 14.865 4.255 ;
      RECT 5.25 4.46 5.54 4.475 ;
      RECT 15.1 4.46 15.39 4.475 ;
      RECT 5.25 4.475 15.39 4.765 ;
      RECT 5.25 4.765 5.54 4.78 ;
      RECT 15.1 4.765 15.39 4.78 ;
      RECT 0.185 4.99 20.455 5.59 ;
      RECT 0.185 5.59 0.785 5.96 ;
      RECT 19.855 5.59 20.455 5.96 ;
      RECT 0.185 5.96 20.455 6.56 ;
      RECT 0.185 6.56 0.795 10.605 ;
      RECT 19.845 6.56 20.455 10.605 ;
      RECT 6.685 6.91 6.975 9.37 ;
      RECT 7.195 6.91 7.485 9.37 ;
      RECT 7.705 6.91 7.995 9.37 ;
      RECT 8.215 6.91 8.505 9.37 ;
      RECT 8.725 6.91 9.015 9.37 ;
      RECT 9.235 6.91 9.525 9.37 ;
      RECT 9.745 6.91 10.035 9.37 ;
      RECT 10.605 6.91 10.895 9.37 ;
      RECT 11.115 6.91 11.405 9.37 ;
      RECT 11.625 6.91 11.915 9.37 ;
      RECT 12.135 6.91 12.425 9.37 ;
      RECT 12.645 6.91 12.935 9.37 ;
      RECT 13.155 6.91 13.445 9.37 ;
      RECT 13.665 6.91 13.955 9.37 ;
      RECT 9.215 9.575 9.505 9.59 ;
      RECT 11.135 9.575 11.425 9.59 ;
      RECT 7.04 9.59 9.68 9.88 ;
      RECT 10.96 9.59 13.6 9.88 ;
      RECT 9.215 9.88 9.505 9.895 ;
      RECT 11.135 9.88 11.425 9.895 ;
      RECT 0.185 10.605 20.455 11.205 ;
      RECT 0.185 11.205 0.785 11.575 ;
      RECT 19.855 11.205 20.455 11.575 ;
      RECT 0.185 11.575 9.115 12.175 ;
      RECT 9.485 11.575 20.455 12.175 ;
      RECT 0.185 12.175 0.795 16.22 ;
      RECT 8.515 12.175 9.115 16.22 ;
      RECT 9.485 12.175 10.085 16.22 ;
      RECT 19.845 12.175 20.455 16.22 ;
      RECT 1.02 12.525 1.31 14.985 ;
      RECT 1.53 12.525 1.82 14.985 ;
      RECT 2.04 12.525 2.33 14.985 ;
      RECT 2.55 12.525 2.84 14.985 ;
      RECT 3.06 12.525 3.35 14.985 ;
      RECT 3.57 12.525 3.86 14.985 ;
      RECT 4.08 12.525 4.37 14.985 ;
      RECT 4.94 12.525 5.23 14.985 ;
      RECT 5.45 12.525 5.74 14.985 ;
      RECT 5.96 12.525 6.25 14.985 ;
      RECT 6.47 12.525 6.76 14.985 ;
      RECT 6.98 12.525 7.27 14.985 ;
      RECT 7.49 12.525 7.78 14.985 ;
      RECT 8 12.525 8.29 14.985 ;
      RECT 10.31 12.525 10.6 14.985 ;
      RECT 10.82 12.525 11.11 14.985 ;
      RECT 11.33 12.525 11.62 14.985 ;
      RECT 11.84 12.525 12.13 14.985 ;
      RECT 12.35 12.525 12.64 14.985 ;
      RECT 12.86 12.525 13.15 14.985 ;
      RECT 13.37 12.525 13.66 14.985 ;
      RECT 13.88 12.525 14.17 14.985 ;
      RECT 14.39 12.525 14.68 14.985 ;
      RECT 15.25 12.525 15.54 14.985 ;
      RECT 15.76 12.525 16.05 14.985 ;
      RECT 16.27 12.525 16.56 14.985 ;
      RECT 16.78 12.525 17.07 14.985 ;
      RECT 17.29 12.525 17.58 14.985 ;
      RECT 17.8 12.525 18.09 14.985 ;
      RECT 18.31 12.525 18.6 14.985 ;
      RECT 18.82 12.525 19.11 14.985 ;
      RECT 19.33 12.525 19.62 14.985 ;
      RECT 3.455 15.19 3.745 15.205 ;
      RECT 5.375 15.19 5.665 15.205 ;
      RECT 14.015 15.19 14.305 15.205 ;
      RECT 15.935 15.19 16.225 15.205 ;
      RECT 1.375 15.205 4.015 15.495 ;
      RECT 5.295 15.205 7.935 15.495 ;
      RECT 10.665 15.205 14.325 15.495 ;
      RECT 15.605 15.205 19.265 15.495 ;
      RECT 3.455 15.495 3.745 15.51 ;
      RECT 5.375 15.495 5.665 15.51 ;
      RECT 14.015 15.495 14.305 15.51 ;
      RECT 15.935 15.495 16.225 15.51 ;
      RECT 0.185 16.22 9.115 16.82 ;
      RECT 9.485 16.22 20.455 16.82 ;
      RECT 9.215 17.04 16.225 17.25 ;
      RECT 1.535 17.495 1.825 17.525 ;
      RECT 9.215 17.495 9.505 17.525 ;
      RECT 1.3 17.525 2.06 17.785 ;
      RECT 8.98 17.525 9.74 17.785 ;
      RECT 1.535 17.785 1.825 17.815 ;
      RECT 9.215 17.785 9.505 17.815 ;
    LAYER Metal2 ;
      RECT 5.775 3.87 14.865 4.16 ;
      RECT 10.22 4.16 10.42 6.91 ;
      RECT 5.25 4.37 5.54 4.87 ;
      RECT 15.1 4.37 15.39 4.87 ;
      RECT 6.685 6.91 13.955 7.2 ;
      RECT 7.195 8.985 9.525 9.275 ;
      RECT 11.115 8.985 13.445 9.275 ;
      RECT 7.34 9.275 7.54 12.525 ;
      RECT 13.1 9.275 13.3 12.525 ;
      RECT 9.215 9.485 9.505 9.59 ;
      RECT 11.135 9.485 11.425 9.59 ;
      RECT 9.215 9.59 9.26 9.985 ;
      RECT 9.46 9.59 9.505 9.985 ;
      RECT 11.135 9.59 11.18 9.985 ;
      RECT 11.38 9.59 11.425 9.985 ;
      RECT 1.02 12.525 8.29 12.815 ;
      RECT 10.31 12.525 19.62 12.815 ;
      RECT 1.53 14.6 3.86 14.745 ;
      RECT 5.45 14.6 14.17 14.745 ;
      RECT 15.76 14.6 19.11 14.89 ;
      RECT 1.53 14.745 1.58 14.89 ;
      RECT 1.78 14.745 3.86 14.89 ;
      RECT 5.45 14.745 9.26 14.89 ;
      RECT 9.46 14.745 14.17 14.89 ;
      RECT 18.86 14.89 19.06 18.115 ;
      RECT 3.455 15.1 3.745 15.205 ;
      RECT 5.375 15.1 5.665 15.205 ;
      RECT 14.015 15.1 14.305 15.6 ;
      RECT 15.935 15.1 16.225 15.6 ;
      RECT 3.455 15.205 3.5 15.6 ;
      RECT 3.7 15.205 3.745 15.6 ;
      RECT 5.375 15.205 5.42 15.6 ;
      RECT 5.62 15.205 5.665 15.6 ;
      RECT 14.06 15.6 14.26 18.115 ;
      RECT 15.98 15.6 16.18 17 ;
      RECT 9.215 17 9.26 17.655 ;
      RECT 9.46 17 9.505 17.655 ;
      RECT 15.935 17 16.225 17.29 ;
      RECT 1.535 17.405 1.58 17.655 ;
      RECT 1.78 17.405 1.825 17.655 ;
      RECT 1.535 17.655 1.825 17.905 ;
      RECT 9.215 17.655 9.505 17.905 ;
      RECT 1.58 17.905 1.78 18.115 ;
      RECT 1.58 18.115 19.06 18.315 ;
    LAYER Metal3 ;
      RECT 5.25 4.37 5.54 4.52 ;
      RECT 15.1 4.37 15.39 4.52 ;
      RECT 5.25 4.72 5.54 4.87 ;
      RECT 15.1 4.72 15.39 4.87 ;
  END
END ucml_latch

END LIBRARY
