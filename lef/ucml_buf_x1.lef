# Made by make cells (python -m ucml.build); do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ucml_buf_x1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 12.96 BY 23.1 ;
  SYMMETRY X Y ;
  SITE ucml_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.42 15.705 5.62 16.415 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.34 15.705 7.54 16.415 ;
    END
  END A_N
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 4.52 12.96 4.72 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 21.48 12.96 23.1 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 12.96 1.62 ;
    END
  END VSS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.3 15.245 8.5 17.655 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.46 15.245 4.66 17.655 ;
    END
  END Y_N
  OBS
    LAYER Metal1 ;
      RECT 0.185 1.62 0.83 4.99 ;
      RECT 1.055 1.62 1.345 4.255 ;
      RECT 2.815 1.62 3.105 4.255 ;
      RECT 4.575 1.62 4.865 4.255 ;
      RECT 6.335 1.62 6.625 4.255 ;
      RECT 8.095 1.62 8.385 4.255 ;
      RECT 9.855 1.62 10.145 4.255 ;
      RECT 11.615 1.62 11.905 4.255 ;
      RECT 12.13 1.62 12.775 4.99 ;
      RECT 1.935 2.295 2.225 4.255 ;
      RECT 3.695 2.295 3.985 4.255 ;
      RECT 5.455 2.295 5.745 4.255 ;
      RECT 7.215 2.295 7.505 4.255 ;
      RECT 8.975 2.295 9.265 4.255 ;
      RECT 10.735 2.295 11.025 4.255 ;
      RECT 1.41 4.46 1.7 4.475 ;
      RECT 11.26 4.46 11.55 4.475 ;
      RECT 1.41 4.475 11.55 4.765 ;
      RECT 1.41 4.765 1.7 4.78 ;
      RECT 11.26 4.765 11.55 4.78 ;
      RECT 0.185 4.99 12.775 5.59 ;
      RECT 0.185 5.59 0.785 11.575 ;
      RECT 12.175 5.59 12.775 11.575 ;
      RECT 0.185 11.575 12.775 12.175 ;
      RECT 0.185 12.175 0.83 16.22 ;
      RECT 12.13 12.175 12.775 16.22 ;
      RECT 3.865 12.525 4.155 15.485 ;
      RECT 4.375 12.525 4.665 15.485 ;
      RECT 4.885 12.525 5.175 15.485 ;
      RECT 5.395 12.525 5.685 15.485 ;
      RECT 5.905 12.525 6.195 15.485 ;
      RECT 6.765 12.525 7.055 15.485 ;
      RECT 7.275 12.525 7.565 15.485 ;
      RECT 7.785 12.525 8.075 15.485 ;
      RECT 8.295 12.525 8.585 15.485 ;
      RECT 8.805 12.525 9.095 15.485 ;
      RECT 5.375 15.69 5.665 15.705 ;
      RECT 7.295 15.69 7.585 15.705 ;
      RECT 4.22 15.705 5.84 15.995 ;
      RECT 7.12 15.705 8.74 15.995 ;
      RECT 5.375 15.995 5.665 16.01 ;
      RECT 7.295 15.995 7.585 16.01 ;
      RECT 0.185 16.22 12.775 16.82 ;
      RECT 4.415 17.495 4.705 17.525 ;
      RECT 8.255 17.495 8.545 17.525 ;
      RECT 4.18 17.525 4.94 17.785 ;
      RECT 8.02 17.525 8.78 17.785 ;
      RECT 4.415 17.785 4.705 17.815 ;
      RECT 8.255 17.785 8.545 17.815 ;
    LAYER Metal2 ;
      RECT 1.935 3.87 11.025 4.16 ;
      RECT 6.38 4.16 6.58 12.525 ;
      RECT 1.41 4.37 1.7 4.87 ;
      RECT 11.26 4.37 11.55 4.87 ;
      RECT 3.865 12.525 9.095 12.815 ;
      RECT 4.375 15.1 5.685 15.245 ;
      RECT 7.275 15.1 8.585 15.245 ;
      RECT 4.375 15.245 4.46 15.39 ;
      RECT 4.66 15.245 5.685 15.39 ;
      RECT 7.275 15.245 8.3 15.39 ;
      RECT 8.5 15.245 8.585 15.39 ;
      RECT 5.375 15.6 5.665 15.705 ;
      RECT 7.295 15.6 7.585 15.705 ;
      RECT 5.375 15.705 5.42 16.1 ;
      RECT 5.62 15.705 5.665 16.1 ;
      RECT 7.295 15.705 7.34 16.1 ;
      RECT 7.54 15.705 7.585 16.1 ;
      RECT 4.415 17.405 4.46 17.655 ;
      RECT 4.66 17.405 4.705 17.655 ;
      RECT 8.255 17.405 8.3 17.655 ;
      RECT 8.5 17.405 8.545 17.655 ;
      RECT 4.415 17.655 4.705 17.905 ;
      RECT 8.255 17.655 8.545 17.905 ;
    LAYER Metal3 ;
      RECT 1.41 4.37 1.7 4.52 ;
      RECT 11.26 4.37 11.55 4.52 ;
      RECT 1.41 4.72 1.7 4.87 ;
      RECT 11.26 4.72 11.55 4.87 ;
  END
END ucml_buf_x1

END LIBRARY
