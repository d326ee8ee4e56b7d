# Made by make (python -m ucml.build); do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ucml_buf_x1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 9.6 BY 26.88 ;
  SYMMETRY X Y ;
  SITE ucml_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.5 17.225 3.7 18.37 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.9 17.225 6.1 18.37 ;
    END
  END A_N
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 7.04 9.6 7.24 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 22.58 9.6 26.88 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 9.6 4.3 ;
    END
  END VSS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.38 16.58 6.58 19.03 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.02 16.58 3.22 19.03 ;
    END
  END Y_N
  OBS
    LAYER Metal1 ;
      RECT 0.19 4.3 0.905 7.51 ;
      RECT 1.135 4.3 1.425 6.775 ;
      RECT 2.895 4.3 3.185 6.775 ;
      RECT 4.655 4.3 4.945 6.775 ;
      RECT 6.415 4.3 6.705 6.775 ;
      RECT 8.175 4.3 8.465 6.775 ;
      RECT 8.695 4.3 9.41 7.51 ;
      RECT 2.015 4.815 2.305 6.775 ;
      RECT 3.775 4.815 4.065 6.775 ;
      RECT 5.535 4.815 5.825 6.775 ;
      RECT 7.295 4.815 7.585 6.775 ;
      RECT 1.49 6.98 1.78 6.995 ;
      RECT 7.82 6.98 8.11 6.995 ;
      RECT 1.49 6.995 8.11 7.285 ;
      RECT 1.49 7.285 1.78 7.3 ;
      RECT 7.82 7.285 8.11 7.3 ;
      RECT 0.19 7.51 9.41 8.11 ;
      RECT 0.19 8.11 0.79 13.595 ;
      RECT 8.81 8.11 9.41 13.595 ;
      RECT 0.19 13.595 9.41 14.195 ;
      RECT 0.19 14.195 0.905 17.74 ;
      RECT 8.695 14.195 9.41 17.74 ;
      RECT 2.185 14.545 2.475 17.005 ;
      RECT 2.695 14.545 2.985 17.005 ;
      RECT 3.205 14.545 3.495 17.005 ;
      RECT 3.715 14.545 4.005 17.005 ;
      RECT 4.225 14.545 4.515 17.005 ;
      RECT 5.085 14.545 5.375 17.005 ;
      RECT 5.595 14.545 5.885 17.005 ;
      RECT 6.105 14.545 6.395 17.005 ;
      RECT 6.615 14.545 6.905 17.005 ;
      RECT 7.125 14.545 7.415 17.005 ;
      RECT 3.455 17.21 3.745 17.225 ;
      RECT 5.855 17.21 6.145 17.225 ;
      RECT 2.54 17.225 4.16 17.515 ;
      RECT 5.44 17.225 7.06 17.515 ;
      RECT 3.455 17.515 3.745 17.53 ;
      RECT 5.855 17.515 6.145 17.53 ;
      RECT 0.19 17.74 9.41 18.34 ;
      RECT 2.975 18.87 3.265 18.9 ;
      RECT 6.335 18.87 6.625 18.9 ;
      RECT 2.74 18.9 3.5 19.16 ;
      RECT 6.1 18.9 6.86 19.16 ;
      RECT 2.975 19.16 3.265 19.19 ;
      RECT 6.335 19.16 6.625 19.19 ;
    LAYER Metal2 ;
      RECT 2.015 6.31 7.585 6.6 ;
      RECT 4.46 6.6 4.66 14.725 ;
      RECT 1.49 6.89 1.78 7.39 ;
      RECT 7.82 6.89 8.11 7.39 ;
      RECT 2.185 14.725 7.415 15.015 ;
      RECT 2.695 16.435 4.005 16.58 ;
      RECT 5.595 16.435 6.905 16.58 ;
      RECT 2.695 16.58 3.02 16.725 ;
      RECT 3.22 16.58 4.005 16.725 ;
      RECT 5.595 16.58 6.38 16.725 ;
      RECT 6.58 16.58 6.905 16.725 ;
      RECT 3.455 17.12 3.745 17.225 ;
      RECT 5.855 17.12 6.145 17.225 ;
      RECT 3.455 17.225 3.5 17.62 ;
      RECT 3.7 17.225 3.745 17.62 ;
      RECT 5.855 17.225 5.9 17.62 ;
      RECT 6.1 17.225 6.145 17.62 ;
      RECT 2.975 18.78 3.02 19.03 ;
      RECT 3.22 18.78 3.265 19.03 ;
      RECT 6.335 18.78 6.38 19.03 ;
      RECT 6.58 18.78 6.625 19.03 ;
      RECT 2.975 19.03 3.265 19.28 ;
      RECT 6.335 19.03 6.625 19.28 ;
    LAYER Metal3 ;
      RECT 1.49 6.89 1.78 7.04 ;
      RECT 7.82 6.89 8.11 7.04 ;
      RECT 1.49 7.24 1.78 7.39 ;
      RECT 7.82 7.24 8.11 7.39 ;
  END
END ucml_buf_x1

END LIBRARY
