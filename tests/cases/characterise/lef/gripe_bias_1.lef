VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gripe_bias_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gripe_bias_1 0 0 ;
  SIZE 2.880 BY 10.800 ;
  SYMMETRY X Y ;
  SITE gripe_site ;
END gripe_bias_1

END LIBRARY
