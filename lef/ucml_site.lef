# Made by make cells (python -m ucml.build); do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE ucml_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 23.1 ;
END ucml_site

END LIBRARY
