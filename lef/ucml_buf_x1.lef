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
        RECT 3.5 17.225 3.7 17.935 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.9 17.225 6.1 17.935 ;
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
        RECT 0 22.585 9.6 26.88 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 9.6 4.295 ;
    END
  END VSS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.38 16.765 6.58 19.035 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.02 16.765 3.22 19.035 ;
    END
  END Y_N
  OBS
    LAYER Metal1 ;
      RECT 0.185 4.295 0.91 7.51 ;
      RECT 1.135 4.295 1.425 6.775 ;
      RECT 2.895 4.295 3.185 6.775 ;
      RECT 4.655 4.295 4.945 6.775 ;
      RECT 6.415 4.295 6.705 6.775 ;
      RECT 8.175 4.295 8.465 6.775 ;
      RECT 8.69 4.295 9.415 7.51 ;
      RECT 2.015 4.815 2.305 6.775 ;
      RECT 3.775 4.815 4.065 6.775 ;
      RECT 5.535 4.815 5.825 6.775 ;
      RECT 7.295 4.815 7.585 6.775 ;
      RECT 1.49 6.98 1.78 6.995 ;
      RECT 7.82 6.98 8.11 6.995 ;
      RECT 1.49 6.995 8.11 7.285 ;
      RECT 1.49 7.285 1.78 7.3 ;
      RECT 7.82 7.285 8.11 7.3 ;
      RECT 0.185 7.51 9.415 8.11 ;
      RECT 0.185 8.11 0.785 13.595 ;
      RECT 8.815 8.11 9.415 13.595 ;
      RECT 0.185 13.595 9.415 14.195 ;
      RECT 0.185 14.195 0.91 17.74 ;
      RECT 8.69 14.195 9.415 17.74 ;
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
      RECT 0.185 17.74 9.415 18.34 ;
      RECT 2.975 18.875 3.265 18.905 ;
      RECT 6.335 18.875 6.625 18.905 ;
      RECT 2.74 18.905 3.5 19.165 ;
      RECT 6.1 18.905 6.86 19.165 ;
      RECT 2.975 19.165 3.265 19.195 ;
      RECT 6.335 19.165 6.625 19.195 ;
    LAYER Metal2 ;
      RECT 2.015 6.39 7.585 6.68 ;
      RECT 4.46 6.68 4.66 14.545 ;
      RECT 1.49 6.89 1.78 7.39 ;
      RECT 7.82 6.89 8.11 7.39 ;
      RECT 2.185 14.545 7.415 14.835 ;
      RECT 2.695 16.62 4.005 16.765 ;
      RECT 5.595 16.62 6.905 16.765 ;
      RECT 2.695 16.765 3.02 16.91 ;
      RECT 3.22 16.765 4.005 16.91 ;
      RECT 5.595 16.765 6.38 16.91 ;
      RECT 6.58 16.765 6.905 16.91 ;
      RECT 3.455 17.12 3.745 17.225 ;
      RECT 5.855 17.12 6.145 17.225 ;
      RECT 3.455 17.225 3.5 17.62 ;
      RECT 3.7 17.225 3.745 17.62 ;
      RECT 5.855 17.225 5.9 17.62 ;
      RECT 6.1 17.225 6.145 17.62 ;
      RECT 2.975 18.785 3.02 19.035 ;
      RECT 3.22 18.785 3.265 19.035 ;
      RECT 6.335 18.785 6.38 19.035 ;
      RECT 6.58 18.785 6.625 19.035 ;
      RECT 2.975 19.035 3.265 19.285 ;
      RECT 6.335 19.035 6.625 19.285 ;
    LAYER Metal3 ;
      RECT 1.49 6.89 1.78 7.04 ;
      RECT 7.82 6.89 8.11 7.04 ;
      RECT 1.49 7.24 1.78 7.39 ;
      RECT 7.82 7.24 8.11 7.39 ;
  END
END ucml_buf_x1

END LIBRARY
