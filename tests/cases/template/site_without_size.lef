VERSION 5.8 ;

SITE ucml_site
  CLASS CORE ;
  SYMMETRY Y ;
END ucml_site

END LIBRARY
