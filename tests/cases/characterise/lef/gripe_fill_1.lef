VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gripe_fill_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gripe_fill_1 0 0 ;
  SIZE 0.480 BY 10.800 ;
  SYMMETRY X Y ;
  SITE gripe_site ;
END gripe_fill_1

END LIBRARY
