# Made by make cells (python -m ucml.build); do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ucml_mux2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 26.88 BY 23.1 ;
  SYMMETRY X Y ;
  SITE ucml_site ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.42 15.705 5.62 16.415 ;
    END
  END A0
  PIN A0_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.82 15.705 8.02 16.415 ;
    END
  END A0_N
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 21.26 15.705 21.46 16.415 ;
    END
  END A1
  PIN A1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 18.86 15.705 19.06 16.415 ;
    END
  END A1_N
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 14.54 10.09 14.74 10.8 ;
    END
  END S
  PIN S_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 12.14 10.09 12.34 10.8 ;
    END
  END S_N
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 4.52 26.88 4.72 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 21.48 26.88 23.1 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 26.88 1.62 ;
    END
  END VSS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.1 15.245 13.3 17.655 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.06 15.245 2.26 17.655 ;
    END
  END Y_N
  OBS
    LAYER Metal1 ;
      RECT 0.185 1.62 0.855 4.99 ;
      RECT 8.015 1.62 8.305 4.255 ;
      RECT 9.775 1.62 10.065 4.255 ;
      RECT 11.535 1.62 11.825 4.255 ;
      RECT 13.295 1.62 13.585 4.255 ;
      RECT 15.055 1.62 15.345 4.255 ;
      RECT 16.815 1.62 17.105 4.255 ;
      RECT 18.575 1.62 18.865 4.255 ;
      RECT 26.025 1.62 26.695 4.99 ;
      RECT 8.895 2.295 9.185 4.255 ;
      RECT 10.655 2.295 10.945 4.255 ;
      RECT 12.415 2.295 12.705 4.255 ;
      RECT 14.175 2.295 14.465 4.255 ;
      RECT 15.935 2.295 16.225 4.255 ;
      RECT 17.695 2.295 17.985 4.255 ;
      RECT 8.37 4.46 8.66 4.475 ;
      RECT 18.22 4.46 18.51 4.475 ;
      RECT 8.37 4.475 18.51 4.765 ;
      RECT 8.37 4.765 8.66 4.78 ;
      RECT 18.22 4.765 18.51 4.78 ;
      RECT 0.185 4.99 26.695 5.59 ;
      RECT 0.185 5.59 0.785 5.96 ;
      RECT 26.095 5.59 26.695 5.96 ;
      RECT 0.185 5.96 26.695 6.56 ;
      RECT 0.185 6.56 0.855 10.605 ;
      RECT 26.025 6.56 26.695 10.605 ;
      RECT 7.765 6.91 8.055 9.87 ;
      RECT 8.275 6.91 8.565 9.87 ;
      RECT 8.785 6.91 9.075 9.87 ;
      RECT 9.295 6.91 9.585 9.87 ;
      RECT 9.805 6.91 10.095 9.87 ;
      RECT 10.315 6.91 10.605 9.87 ;
      RECT 10.825 6.91 11.115 9.87 ;
      RECT 11.335 6.91 11.625 9.87 ;
      RECT 11.845 6.91 12.135 9.87 ;
      RECT 12.355 6.91 12.645 9.87 ;
      RECT 12.865 6.91 13.155 9.87 ;
      RECT 13.725 6.91 14.015 9.87 ;
      RECT 14.235 6.91 14.525 9.87 ;
      RECT 14.745 6.91 15.035 9.87 ;
      RECT 15.255 6.91 15.545 9.87 ;
      RECT 15.765 6.91 16.055 9.87 ;
      RECT 16.275 6.91 16.565 9.87 ;
      RECT 16.785 6.91 17.075 9.87 ;
      RECT 17.295 6.91 17.585 9.87 ;
      RECT 17.805 6.91 18.095 9.87 ;
      RECT 18.315 6.91 18.605 9.87 ;
      RECT 18.825 6.91 19.115 9.87 ;
      RECT 12.095 10.075 12.385 10.09 ;
      RECT 14.495 10.075 14.785 10.09 ;
      RECT 8.12 10.09 12.8 10.38 ;
      RECT 14.08 10.09 18.76 10.38 ;
      RECT 12.095 10.38 12.385 10.395 ;
      RECT 14.495 10.38 14.785 10.395 ;
      RECT 0.185 10.605 26.695 11.205 ;
      RECT 0.185 11.205 0.785 11.575 ;
      RECT 26.095 11.205 26.695 11.575 ;
      RECT 0.185 11.575 13.255 12.175 ;
      RECT 13.625 11.575 26.695 12.175 ;
      RECT 0.185 12.175 0.855 16.22 ;
      RECT 12.655 12.175 13.255 16.22 ;
      RECT 13.625 12.175 14.225 16.22 ;
      RECT 26.025 12.175 26.695 16.22 ;
      RECT 1.08 12.525 1.37 15.485 ;
      RECT 1.59 12.525 1.88 15.485 ;
      RECT 2.1 12.525 2.39 15.485 ;
      RECT 2.61 12.525 2.9 15.485 ;
      RECT 3.12 12.525 3.41 15.485 ;
      RECT 3.63 12.525 3.92 15.485 ;
      RECT 4.14 12.525 4.43 15.485 ;
      RECT 4.65 12.525 4.94 15.485 ;
      RECT 5.16 12.525 5.45 15.485 ;
      RECT 5.67 12.525 5.96 15.485 ;
      RECT 6.18 12.525 6.47 15.485 ;
      RECT 7.04 12.525 7.33 15.485 ;
      RECT 7.55 12.525 7.84 15.485 ;
      RECT 8.06 12.525 8.35 15.485 ;
      RECT 8.57 12.525 8.86 15.485 ;
      RECT 9.08 12.525 9.37 15.485 ;
      RECT 9.59 12.525 9.88 15.485 ;
      RECT 10.1 12.525 10.39 15.485 ;
      RECT 10.61 12.525 10.9 15.485 ;
      RECT 11.12 12.525 11.41 15.485 ;
      RECT 11.63 12.525 11.92 15.485 ;
      RECT 12.14 12.525 12.43 15.485 ;
      RECT 14.45 12.525 14.74 15.485 ;
      RECT 14.96 12.525 15.25 15.485 ;
      RECT 15.47 12.525 15.76 15.485 ;
      RECT 15.98 12.525 16.27 15.485 ;
      RECT 16.49 12.525 16.78 15.485 ;
      RECT 17 12.525 17.29 15.485 ;
      RECT 17.51 12.525 17.8 15.485 ;
      RECT 18.02 12.525 18.31 15.485 ;
      RECT 18.53 12.525 18.82 15.485 ;
      RECT 19.04 12.525 19.33 15.485 ;
      RECT 19.55 12.525 19.84 15.485 ;
      RECT 20.41 12.525 20.7 15.485 ;
      RECT 20.92 12.525 21.21 15.485 ;
      RECT 21.43 12.525 21.72 15.485 ;
      RECT 21.94 12.525 22.23 15.485 ;
      RECT 22.45 12.525 22.74 15.485 ;
      RECT 22.96 12.525 23.25 15.485 ;
      RECT 23.47 12.525 23.76 15.485 ;
      RECT 23.98 12.525 24.27 15.485 ;
      RECT 24.49 12.525 24.78 15.485 ;
      RECT 25 12.525 25.29 15.485 ;
      RECT 25.51 12.525 25.8 15.485 ;
      RECT 5.375 15.69 5.665 15.705 ;
      RECT 7.775 15.69 8.065 15.705 ;
      RECT 18.815 15.69 19.105 15.705 ;
      RECT 21.215 15.69 21.505 15.705 ;
      RECT 1.435 15.705 6.115 15.995 ;
      RECT 7.395 15.705 12.075 15.995 ;
      RECT 14.805 15.705 19.485 15.995 ;
      RECT 20.765 15.705 25.445 15.995 ;
      RECT 5.375 15.995 5.665 16.01 ;
      RECT 7.775 15.995 8.065 16.01 ;
      RECT 18.815 15.995 19.105 16.01 ;
      RECT 21.215 15.995 21.505 16.01 ;
      RECT 0.185 16.22 13.255 16.82 ;
      RECT 13.625 16.22 26.695 16.82 ;
      RECT 2.015 17.495 2.305 17.525 ;
      RECT 13.055 17.495 13.345 17.525 ;
      RECT 1.78 17.525 2.54 17.785 ;
      RECT 12.82 17.525 13.58 17.785 ;
      RECT 2.015 17.785 2.305 17.815 ;
      RECT 13.055 17.785 13.345 17.815 ;
    LAYER Metal2 ;
      RECT 8.895 3.87 17.985 4.16 ;
      RECT 13.1 4.16 13.3 6.91 ;
      RECT 8.37 4.37 8.66 4.87 ;
      RECT 18.22 4.37 18.51 4.87 ;
      RECT 7.765 6.91 19.115 7.2 ;
      RECT 8.275 9.485 12.645 9.775 ;
      RECT 14.235 9.485 18.605 9.775 ;
      RECT 8.78 9.775 8.98 12.525 ;
      RECT 17.9 9.775 18.1 12.525 ;
      RECT 12.095 9.985 12.385 10.09 ;
      RECT 14.495 9.985 14.785 10.09 ;
      RECT 12.095 10.09 12.14 10.485 ;
      RECT 12.34 10.09 12.385 10.485 ;
      RECT 14.495 10.09 14.54 10.485 ;
      RECT 14.74 10.09 14.785 10.485 ;
      RECT 1.08 12.525 12.43 12.815 ;
      RECT 14.45 12.525 25.8 12.815 ;
      RECT 1.59 15.1 5.96 15.245 ;
      RECT 7.55 15.1 19.33 15.245 ;
      RECT 20.92 15.1 25.29 15.39 ;
      RECT 1.59 15.245 2.06 15.39 ;
      RECT 2.26 15.245 5.96 15.39 ;
      RECT 7.55 15.245 13.1 15.39 ;
      RECT 13.3 15.245 19.33 15.39 ;
      RECT 24.62 15.39 24.82 18.115 ;
      RECT 5.375 15.6 5.665 15.705 ;
      RECT 7.775 15.6 8.065 15.705 ;
      RECT 18.815 15.6 19.105 15.705 ;
      RECT 21.215 15.6 21.505 15.705 ;
      RECT 5.375 15.705 5.42 16.1 ;
      RECT 5.62 15.705 5.665 16.1 ;
      RECT 7.775 15.705 7.82 16.1 ;
      RECT 8.02 15.705 8.065 16.1 ;
      RECT 18.815 15.705 18.86 16.1 ;
      RECT 19.06 15.705 19.105 16.1 ;
      RECT 21.215 15.705 21.26 16.1 ;
      RECT 21.46 15.705 21.505 16.1 ;
      RECT 2.015 17.405 2.06 17.655 ;
      RECT 2.26 17.405 2.305 17.655 ;
      RECT 13.055 17.405 13.1 17.655 ;
      RECT 13.3 17.405 13.345 17.655 ;
      RECT 2.015 17.655 2.305 17.905 ;
      RECT 13.055 17.655 13.345 17.905 ;
      RECT 2.06 17.905 2.26 18.115 ;
      RECT 2.06 18.115 24.82 18.315 ;
    LAYER Metal3 ;
      RECT 8.37 4.37 8.66 4.52 ;
      RECT 18.22 4.37 18.51 4.52 ;
      RECT 8.37 4.72 8.66 4.87 ;
      RECT 18.22 4.72 18.51 4.87 ;
  END
END ucml_mux2

END LIBRARY
