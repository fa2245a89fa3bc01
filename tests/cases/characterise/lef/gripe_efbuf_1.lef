VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gripe_efbuf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gripe_efbuf_1 0 0 ;
  SIZE 4.320 BY 10.800 ;
  SYMMETRY X Y ;
  SITE gripe_site ;
END gripe_efbuf_1

END LIBRARY
